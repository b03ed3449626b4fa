alcentro_bias mirror currents, the block alone
* catches a mirror unit missing or left open in the drawing, a diode drawn as a plain source, or
* bias_p and bias_n crossed: each mirrored current then leaves its unit count by a tenth or more

.include design/alcentro_stage1.spice

xdut ibias bias_p bias_n vdd 0 alcentro_bias

* supply and the 10 uA bench current
vdd vdd 0 {vdd}
ibias vdd ibias 10u

* first stage on bias_p, inputs at their 0.25 V common mode and mid held at stage 2's gate level
vtail vdd stage1_supply 0
vin in 0 0.25
vmid mid 0 0.73
vcontrol control 0 0.6
xstage1 in in mid mid bias_p control stage1_supply 0 alcentro_stage1

* stage-2 loads on bias_p, drains at the output common mode
vout out 0 0.8
xloadp out bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=90 l=0.5 nf=6 ad=13.05 as=17.4 pd=91.74 ps=122.32
xloadn out bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=90 l=0.5 nf=6 ad=13.05 as=17.4 pd=91.74 ps=122.32

* cmfb error tail on bias_n under the lvt pair, both gates at the 0.8 V target
verror drains 0 1.0
vtarget target 0 0.8
xerrs drains target error_source 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xerrt drains target error_source 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
vetail error_source etail 0
xetail1 etail bias_n 0 0 sky130_fd_pr__nfet_01v8 w=8.56 l=2 nf=2 ad=1.2412 as=2.4824 pd=9.14 ps=18.28
xetail2 etail bias_n 0 0 sky130_fd_pr__nfet_01v8 w=8.56 l=2 nf=2 ad=1.2412 as=2.4824 pd=9.14 ps=18.28
xetail3 etail bias_n 0 0 sky130_fd_pr__nfet_01v8 w=8.56 l=2 nf=2 ad=1.2412 as=2.4824 pd=9.14 ps=18.28
xetail4 etail bias_n 0 0 sky130_fd_pr__nfet_01v8 w=8.56 l=2 nf=2 ad=1.2412 as=2.4824 pd=9.14 ps=18.28
xetail5 etail bias_n 0 0 sky130_fd_pr__nfet_01v8 w=8.56 l=2 nf=2 ad=1.2412 as=2.4824 pd=9.14 ps=18.28
xetail6 etail bias_n 0 0 sky130_fd_pr__nfet_01v8 w=8.56 l=2 nf=2 ad=1.2412 as=2.4824 pd=9.14 ps=18.28
xetail7 etail bias_n 0 0 sky130_fd_pr__nfet_01v8 w=8.56 l=2 nf=2 ad=1.2412 as=2.4824 pd=9.14 ps=18.28
xetail8 etail bias_n 0 0 sky130_fd_pr__nfet_01v8 w=8.56 l=2 nf=2 ad=1.2412 as=2.4824 pd=9.14 ps=18.28

* cmfb fixed sinks on bias_n, nine units into the 68/4 diode
xfixdiode diode diode vdd vdd sky130_fd_pr__pfet_01v8 w=68 l=4 nf=4 ad=9.86 as=14.79 pd=69.16 ps=103.74
vfixed diode fixed 0
xfix1 fixed bias_n 0 0 sky130_fd_pr__nfet_01v8 w=8.56 l=2 nf=2 ad=1.2412 as=2.4824 pd=9.14 ps=18.28
xfix2 fixed bias_n 0 0 sky130_fd_pr__nfet_01v8 w=8.56 l=2 nf=2 ad=1.2412 as=2.4824 pd=9.14 ps=18.28
xfix3 fixed bias_n 0 0 sky130_fd_pr__nfet_01v8 w=8.56 l=2 nf=2 ad=1.2412 as=2.4824 pd=9.14 ps=18.28
xfix4 fixed bias_n 0 0 sky130_fd_pr__nfet_01v8 w=8.56 l=2 nf=2 ad=1.2412 as=2.4824 pd=9.14 ps=18.28
xfix5 fixed bias_n 0 0 sky130_fd_pr__nfet_01v8 w=8.56 l=2 nf=2 ad=1.2412 as=2.4824 pd=9.14 ps=18.28
xfix6 fixed bias_n 0 0 sky130_fd_pr__nfet_01v8 w=8.56 l=2 nf=2 ad=1.2412 as=2.4824 pd=9.14 ps=18.28
xfix7 fixed bias_n 0 0 sky130_fd_pr__nfet_01v8 w=8.56 l=2 nf=2 ad=1.2412 as=2.4824 pd=9.14 ps=18.28
xfix8 fixed bias_n 0 0 sky130_fd_pr__nfet_01v8 w=8.56 l=2 nf=2 ad=1.2412 as=2.4824 pd=9.14 ps=18.28
xfix9 fixed bias_n 0 0 sky130_fd_pr__nfet_01v8 w=8.56 l=2 nf=2 ad=1.2412 as=2.4824 pd=9.14 ps=18.28

* wire loads of alcentro_ota
cwire_bias_p bias_p 0 25f
cwire_bias_n bias_n 0 15f

.control
op
let stage1_tail = i(vtail)
let cmfb_tail = i(vetail)
let fixed_sinks = i(vfixed)
let stage2_loads = i(vout)
set wr_singlescale
set wr_vecnames
wrdata mirror.dat stage1_tail cmfb_tail fixed_sinks stage2_loads
.endc
.end
