alcentro model block run: common-mode feedback
.include setup.spice

vdd vdd 0 {vdd}
vbias_n bias_n 0 {v_bias_n}
vtarget target 0 0.8
rtarget target cm_target 1k
vout_p out_p 0 dc {v_out} ac 0.5
vout_n out_n 0 dc {v_out} ac 0.5 180
* the gates of the first-stage loads, from that block's own run, and the wire to them
cgates cm_control 0 {c_control}
xcmfb out_p out_n cm_target cm_control bias_n vdd 0 alcentro_cmfb

.control
set wr_singlescale
set wr_vecnames

op
let supply = -i(vdd)
let control = v(cm_control)
wrdata cmfb_op.dat supply control

* differential drive: the sense network's load on each output
ac dec 10 100k 100meg
let y_dm = -i(vout_p) / 0.5
wrdata cmfb_dm.dat y_dm

* common-mode drive: cm_control per volt, and each output's load
alter @vout_p[acmag] = 1
alter @vout_n[acmag] = 1
alter @vout_n[acphase] = 0
ac dec 20 10k 1g
let h = v(cm_control)
let y_cm = -i(vout_p)
wrdata cmfb_cm.dat h y_cm
.endc
.end
