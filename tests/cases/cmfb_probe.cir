cmfb_cm.dat, cmfb_op.dat and cmfb_probe.log generator, run as: ngspice -b cmfb_probe.cir > cmfb_probe.log
* level-1 loads on a cm_control that falls by half the rise in output common mode; each load's gm is
* kp (w/l) (vgs - vto), so side p (two 3/2) reads 2 * 100u * 1.5 * 0.32 * 0.5 = 0.048 ms and
* side n (two 4/2) 0.064 ms, and the loads sink 15.36 ua and 20.48 ua
.model load nmos level=1 vto=0.5 kp=100u lambda=0

vout_p out_p 0 dc 0.8 ac 1
vout_n out_n 0 dc 0.8 ac 1
bcontrol cm_control 0 v = 0.82 - 0.5 * ((v(out_p) + v(out_n)) / 2 - 0.8)

mloada1 mid_p cm_control 0 0 load w=3u l=2u
mloada2 mid_p cm_control 0 0 load w=3u l=2u
mloadb1 mid_n cm_control 0 0 load w=4u l=2u
mloadb2 mid_n cm_control 0 0 load w=4u l=2u
vhold_p mid_p 0 dc 0.73
vhold_n mid_n 0 dc 0.73

.control
set num_threads=1
op
let out_p = v(out_p)
let out_n = v(out_n)
let cm_control = v(cm_control)
let hold_p = i(vhold_p)
let hold_n = i(vhold_n)
set wr_singlescale
set wr_vecnames
wrdata cmfb_op.dat out_p out_n cm_control hold_p hold_n
echo "opcheck: devices"
show m : vds vgs vdsat
echo "opcheck: end"

ac lin 1 1k 1k
let out_p = v(out_p)
let out_n = v(out_n)
let hold_p = i(vhold_p)
let hold_n = i(vhold_n)
wrdata cmfb_cm.dat out_p out_n hold_p hold_n
.endc
.end
