alcentro_cmfb common-mode transconductance, the block alone
* a swapped error pair reads a negative transconductance, and a sense chain or tail that does not
* reach the pair reads near zero; cm_control is loaded by the four stage-1 load units, whose drains
* are held at the mid level, so it sits where the whole circuit puts it (0.79 to 0.85 V)

.include design/alcentro_bias.spice

.param vout=0.8
.param vmid=0.73

xbias ibias bias_p bias_n vdd 0 alcentro_bias
xdut out_p out_n cm_target cm_control bias_n vdd 0 alcentro_cmfb

vdd vdd 0 {vdd}
ibias vdd ibias 10u
vtarget cm_target 0 0.8

* outputs at the common-mode level, driven together
vout_p out_p 0 dc {vout} ac 1
vout_n out_n 0 dc {vout} ac 1

* stage-1 loads, two units a side, drains held at the mid level
xloada1 mid_p cm_control 0 0 sky130_fd_pr__nfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xloada2 mid_p cm_control 0 0 sky130_fd_pr__nfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xloadb1 mid_n cm_control 0 0 sky130_fd_pr__nfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xloadb2 mid_n cm_control 0 0 sky130_fd_pr__nfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
vhold_p mid_p 0 dc {vmid}
vhold_n mid_n 0 dc {vmid}

* wire loads of alcentro_ota
cwire_bias_n bias_n 0 15f
cwire_cm_control cm_control 0 10f

.control
op
let out_p = v(out_p)
let out_n = v(out_n)
let cm_control = v(cm_control)
let hold_p = i(vhold_p)
let hold_n = i(vhold_n)
set wr_singlescale
set wr_vecnames
wrdata op.dat out_p out_n cm_control hold_p hold_n
echo "opcheck: devices"
show m : vds vgs vdsat
echo "opcheck: end"

* well below the sense network's pole, so the figure is the static one
ac lin 1 1k 1k
let out_p = v(out_p)
let out_n = v(out_n)
let hold_p = i(vhold_p)
let hold_n = i(vhold_n)
wrdata cm.dat out_p out_n hold_p hold_n
.endc
.end
