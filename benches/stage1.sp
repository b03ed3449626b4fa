alcentro_stage1 transconductance and mid-node capacitance, the block alone
* the mid nodes have no common-mode control without the cmfb, so they are held at the level of
* stage 2's gates in the whole circuit (0.70 to 0.76 V over the corners), and the ac currents into
* those holds give the short-circuit figures

.include design/alcentro_bias.spice

.param vmid=0.73
.param vincm=0.25

xbias ibias bias_p bias_n vdd 0 alcentro_bias
xdut in_p in_n mid_p mid_n bias_p cm_control supply 0 alcentro_stage1

* supply, its current sensed for the load bias
vdd vdd 0 {vdd}
vsupply vdd supply 0
ibias vdd ibias 10u

* inputs at the ota's input common mode, through the thevenin impedance of r_in, r_f and r_sh
vin_p src_p 0 dc {vincm} ac 0.5
vin_n src_n 0 dc {vincm} ac 0.5 180
rsrc_p src_p in_p 4.1k
rsrc_n src_n in_n 4.1k

* mid holds
vhold_p mid_p 0 dc {vmid} ac 0
vhold_n mid_n 0 dc {vmid} ac 0

* cm_control from two load units as a diode fed half the tail current, as the cmfb's own diode is
* at balance. The small residue from their other drain voltage flows into the holds.
fhalf 0 cm_control vsupply 0.5
xcmdiode1 cm_control cm_control 0 0 sky130_fd_pr__nfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcmdiode2 cm_control cm_control 0 0 sky130_fd_pr__nfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* wire loads of alcentro_ota
cwire_bias_p bias_p 0 25f
cwire_cm_control cm_control 0 10f

.control
op
let mid_p = v(mid_p)
let mid_n = v(mid_n)
let hold_p = i(vhold_p)
let hold_n = i(vhold_n)
let tail = i(vsupply)
set wr_singlescale
set wr_vecnames
wrdata op.dat mid_p mid_n hold_p hold_n tail
echo "opcheck: devices"
show m : vds vgs vdsat
echo "opcheck: end"

* differential input, mid nodes held
ac lin 1 1meg 1meg
let in_p = v(in_p)
let in_n = v(in_n)
let hold_p = i(vhold_p)
let hold_n = i(vhold_n)
wrdata gm.dat in_p in_n hold_p hold_n

* mid nodes driven against each other, inputs at ac ground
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
wrdata mid.dat mid_p mid_n hold_p hold_n
.endc
.end
