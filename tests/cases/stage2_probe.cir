stage2_gm.dat, stage2_out.dat, stage2_op.dat and stage2_probe.log generator, run as: ngspice -b stage2_probe.cir > stage2_probe.log
* level-1 nmos drive devices without capacitance on ideal 150 ua loads, held and servoed as on the
* stage2 bench; gm of one side is sqrt(2 kp (w/l) id) = 1.0954 ms, and the outputs carry 40 ff and 55 ff
.model drive nmos level=1 vto=0.45 kp=100u lambda=0

vdd vdd 0 1.8
vsupply vdd supply 0
mdrive_p out_p mid_p 0 0 drive w=20u l=0.5u
mdrive_n out_n mid_n 0 0 drive w=20u l=0.5u
iload_p supply out_p 150u
iload_n supply out_n 150u
cout_p out_p 0 40f
cout_n out_n 0 55f

vhold_p out_p 0 dc 0.8 ac 0
vhold_n out_n 0 dc 0.8 ac 0

bservo_p servo_p 0 v = 0.73 + 1e6 * i(vhold_p)
bservo_n servo_n 0 v = 0.73 + 1e6 * i(vhold_n)
lservo_p servo_p mid_p 1g
lservo_n servo_n mid_n 1g
vdrive_p drive_p 0 dc 0 ac 0.5
vdrive_n drive_n 0 dc 0 ac 0.5 180
cdrive_p drive_p mid_p 1
cdrive_n drive_n mid_n 1

.control
set num_threads=1
op
let mid_p = v(mid_p)
let mid_n = v(mid_n)
let out_p = v(out_p)
let out_n = v(out_n)
let hold_p = i(vhold_p)
let hold_n = i(vhold_n)
let load = i(vsupply)
set wr_singlescale
set wr_vecnames
wrdata stage2_op.dat mid_p mid_n out_p out_n hold_p hold_n load
echo "opcheck: devices"
show m : vds vgs vdsat
echo "opcheck: end"

ac lin 1 1meg 1meg
let mid_p = v(mid_p)
let mid_n = v(mid_n)
let hold_p = i(vhold_p)
let hold_n = i(vhold_n)
wrdata stage2_gm.dat mid_p mid_n hold_p hold_n

alter vdrive_p acmag=0
alter vdrive_n acmag=0
alter vhold_p acmag=0.5
alter vhold_n acmag=0.5
alter vhold_n acphase=180
ac lin 1 1meg 1meg
let out_p = v(out_p)
let out_n = v(out_n)
let hold_p = i(vhold_p)
let hold_n = i(vhold_n)
wrdata stage2_out.dat out_p out_n hold_p hold_n
.endc
.end
