stage1_gm.dat, stage1_mid.dat, stage1_op.dat and stage1_probe.log generator, run as: ngspice -b stage1_probe.cir > stage1_probe.log
* level-1 pmos pair without capacitance, wired and held as on the stage1 bench; gm of one side is
* sqrt(2 kp (w/l) id) = 0.2236 ms at 25 ua, and the mid nodes carry 50 ff and 70 ff
.model pair pmos level=1 vto=-0.5 kp=50u lambda=0

vdd vdd 0 1.8
vsupply vdd supply 0
itail supply tail 50u
mpair_p mid_p in_p tail tail pair w=20u l=1u
mpair_n mid_n in_n tail tail pair w=20u l=1u

vin_p src_p 0 dc 0.25 ac 0.5
vin_n src_n 0 dc 0.25 ac 0.5 180
rsrc_p src_p in_p 4.1k
rsrc_n src_n in_n 4.1k

* loads at exactly half the tail, and the node capacitances
iload_p mid_p 0 25u
iload_n mid_n 0 25u
cmid_p mid_p 0 50f
cmid_n mid_n 0 70f

vhold_p mid_p 0 dc 0.73 ac 0
vhold_n mid_n 0 dc 0.73 ac 0

.control
set num_threads=1
op
let mid_p = v(mid_p)
let mid_n = v(mid_n)
let hold_p = i(vhold_p)
let hold_n = i(vhold_n)
let tail = i(vsupply)
set wr_singlescale
set wr_vecnames
wrdata stage1_op.dat mid_p mid_n hold_p hold_n tail
echo "opcheck: devices"
show m : vds vdsat
echo "opcheck: end"

ac lin 1 1meg 1meg
let in_p = v(in_p)
let in_n = v(in_n)
let hold_p = i(vhold_p)
let hold_n = i(vhold_n)
wrdata stage1_gm.dat in_p in_n hold_p hold_n

alter vin_p acmag=0
alter vin_n acmag=0
alter vhold_p acmag=0.5
alter vhold_n acmag=0.5
alter vhold_n acphase=180
ac lin 1 1meg 1meg
let mid_p = v(mid_p)
let mid_n = v(mid_n)
let hold_p = i(vhold_p)
let hold_n = i(vhold_n)
wrdata stage1_mid.dat mid_p mid_n hold_p hold_n
.endc
.end
