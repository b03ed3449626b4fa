* the front end's amplifier with the loop broken as in benches/loop_gain.sp, behind the mux and the crossing
* each deck sets the enables on0 to on8, straight and crossed

xbias ibias bias_p bias_n vdd 0 alcentro_bias
xstage1 in_p in_n mid_p mid_n bias_p cm_control vdd 0 alcentro_stage1
xstage2 mid_p mid_n drive_p drive_n bias_p vdd 0 alcentro_stage2
xmiller mid_p mid_n drive_p drive_n 0 alcentro_miller
xcmfb out_p out_n cm_target cm_control bias_n vdd 0 alcentro_cmfb
xfeedback amp_p amp_n in_p in_n out_p out_n 0 alcentro_feedback
xmux ch0_p ch0_n ch1_p ch1_n ch2_p ch2_n ch3_p ch3_n ch4_p ch4_n ch5_p ch5_n ch6_p ch6_n ch7_p ch7_n
+ zero_ref on0 on1 on2 on3 on4 on5 on6 on7 on8 sig_p sig_n vdd 0 alcentro_mux
xswap sig_p sig_n amp_p amp_n straight crossed vdd 0 alcentro_swap

* wire loads of alcentro_ota and alcentro
cwire_mid_p mid_p 0 10f
cwire_mid_n mid_n 0 10f
cwire_out_p out_p 0 15f
cwire_out_n out_n 0 15f
cwire_bias_p bias_p 0 25f
cwire_bias_n bias_n 0 15f
cwire_cm_control cm_control 0 10f
cwire_in_p in_p 0 10f
cwire_in_n in_n 0 10f

vprobe_p drive_p out_p dc 0 ac 0
vprobe_n drive_n out_n dc 0 ac 0
iprobe_p 0 out_p dc 0 ac 0
iprobe_n 0 out_n dc 0 ac 0


* supply, bias current, target pin and adc loads
vdd vdd 0 {vdd}
ibias vdd ibias 10u
vtarget target 0 0.8
rtarget target cm_target 1k
xload_p out_p 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xload_n out_n 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* every sense point and zero_ref at mid-scale behind 100 Ohm a leg
rsrc0_p src ch0_p 100
rsrc0_n src ch0_n 100
rsrc1_p src ch1_p 100
rsrc1_n src ch1_n 100
rsrc2_p src ch2_p 100
rsrc2_n src ch2_n 100
rsrc3_p src ch3_p 100
rsrc3_n src ch3_n 100
rsrc4_p src ch4_p 100
rsrc4_n src ch4_n 100
rsrc5_p src ch5_p 100
rsrc5_n src ch5_n 100
rsrc6_p src ch6_p 100
rsrc6_n src ch6_n 100
rsrc7_p src ch7_p 100
rsrc7_n src ch7_n 100
rzero src zero_ref 100
vsrc src 0 0.4

.control
op
let out_p = v(out_p)
let out_n = v(out_n)
set wr_singlescale
set wr_vecnames
wrdata op.dat out_p out_n
echo "opcheck: devices"
show m : vds vgs vdsat
echo "opcheck: end"

* differential: voltage injection, then current injection, opposite signs on the two sides
alter vprobe_p acmag=1
alter vprobe_n acmag=1
alter vprobe_n acphase=180
ac dec 40 10k 2g
alter vprobe_p acmag=0
alter vprobe_n acmag=0
alter iprobe_p acmag=1
alter iprobe_n acmag=1
alter iprobe_n acphase=180
ac dec 40 10k 2g
let v1 = (ac1.v(drive_p) - ac1.v(drive_n)) / 2
let i1 = (ac1.i(vprobe_p) - ac1.i(vprobe_n)) / 2
let v2 = (ac2.v(drive_p) - ac2.v(drive_n)) / 2
let i2 = (ac2.i(vprobe_p) - ac2.i(vprobe_n)) / 2
wrdata loop_dm.dat v1 i1 v2 i2

* common mode: the same with equal signs
alter iprobe_p acmag=0
alter iprobe_n acmag=0
alter vprobe_n acphase=0
alter iprobe_n acphase=0
alter vprobe_p acmag=1
alter vprobe_n acmag=1
ac dec 40 10k 2g
alter vprobe_p acmag=0
alter vprobe_n acmag=0
alter iprobe_p acmag=1
alter iprobe_n acmag=1
ac dec 40 10k 2g
let v1 = (ac3.v(drive_p) + ac3.v(drive_n)) / 2
let i1 = (ac3.i(vprobe_p) + ac3.i(vprobe_n)) / 2
let v2 = (ac4.v(drive_p) + ac4.v(drive_n)) / 2
let i2 = (ac4.i(vprobe_p) + ac4.i(vprobe_n)) / 2
wrdata loop_cm.dat v1 i1 v2 i2
.endc
.end
