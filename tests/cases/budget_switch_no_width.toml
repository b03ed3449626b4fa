corner = "tt"

[[device]]
name = "test.single"
model = "nfet_01v8"
l = 1.0
id = 35e-6
instances = 2
nf = 1
gm_id = 12.5
reason = "width from id_w = 17.5 uA/um"

[[device]]
name = "test.two_fingers"
model = "nfet_01v8"
l = 2
id = 27e-6
instances = 1
nf = 2
gm_id = 12.0
reason = "width from id_w = 9 uA/um"

[[device]]
name = "test.three_fingers"
model = "nfet_01v8"
l = 1.0
id = 45e-6
instances = 1
nf = 3
w = 3.0
reason = "fixed width, gm/id from id_w = 15 uA/um"

[[device]]
name = "test.load"
model = "pfet_01v8"
l = 1.0
id = 16e-6
instances = 4
nf = 2
w = 4.0
reason = "fixed width, gm/id from id_w = 4 uA/um"

[[switch]]
name = "test.switch"
model = "nfet_01v8"
l = 0.15
nf = 4
instances = 16
reason = "no width"
