alcentro_stage2 transconductance and output capacitance, the block alone
* a drive finger left open or a missing contact halves gm2, and mid and out crossed between the
* sides turn it negative. The outputs are held at the cmfb target and the ac currents into those
* holds give the short-circuit figures.

.include design/alcentro_bias.spice

.param vmid=0.74
.param vout=0.8

xbias ibias bias_p bias_n vdd 0 alcentro_bias
xdut mid_p mid_n out_p out_n bias_p supply 0 alcentro_stage2

* supply, its current sensed for the balance check
vdd vdd 0 {vdd}
vsupply vdd supply 0
ibias vdd ibias 10u

* output holds
vhold_p out_p 0 dc {vout} ac 0
vhold_n out_n 0 dc {vout} ac 0

* mid servo
* Each mid node settles where its drive device sinks the whole load current, the level that stage 1
* finds in the whole circuit. The 1 GH choke and the 1 F coupling keep the servo out of the ac runs.
bservo_p servo_p 0 v = {vmid} + 1e6 * i(vhold_p)
bservo_n servo_n 0 v = {vmid} + 1e6 * i(vhold_n)
lservo_p servo_p mid_p 1g
lservo_n servo_n mid_n 1g
vdrive_p drive_p 0 dc 0 ac 0.5
vdrive_n drive_n 0 dc 0 ac 0.5 180
cdrive_p drive_p mid_p 1
cdrive_n drive_n mid_n 1

* wire load of alcentro_ota
cwire_bias_p bias_p 0 25f

.control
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
wrdata op.dat mid_p mid_n out_p out_n hold_p hold_n load
echo "opcheck: devices"
show m : vds vgs vdsat
echo "opcheck: end"

* differential mid drive, outputs held
ac lin 1 1meg 1meg
let mid_p = v(mid_p)
let mid_n = v(mid_n)
let hold_p = i(vhold_p)
let hold_n = i(vhold_n)
wrdata gm.dat mid_p mid_n hold_p hold_n

* outputs driven against each other, mid nodes at ac ground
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
wrdata out.dat out_p out_n hold_p hold_n
.endc
.end
