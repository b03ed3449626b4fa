alcentro model closed loop
.include setup.spice
.include ota.spice
.include ../../design/alcentro.spice
.include ../surroundings.spice

xdut sig_p sig_n out_p out_n cm_target ibias vdd 0 alcentro
vsrc_p src_p 0 dc 0.4 ac 0.5
vsrc_n src_n 0 dc 0.4 ac 0.5 180

.control
set wr_singlescale
set wr_vecnames

op
let out_cm = (v(out_p) + v(out_n)) / 2
wrdata closed_loop_op.dat out_cm

ac dec 40 10k 1g
let gain = v(out_p) - v(out_n)
wrdata closed_loop_ac.dat gain
.endc
.end
