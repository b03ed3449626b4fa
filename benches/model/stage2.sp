alcentro model block run: second stage
.include setup.spice

vdd vdd 0 {vdd}
vdd_open vdd_open 0 {vdd}
vbias_p bias_p 0 {v_bias_p}

* forced output: sink current over mid and out, and the two-port at the balance point
vmid_p mid_p 0 dc {v_mid} ac 0.5
vmid_n mid_n 0 dc {v_mid} ac 0.5 180
vout_p out_p 0 dc {v_out} ac 0
vout_n out_n 0 dc {v_out} ac 0
xforced mid_p mid_n out_p out_n bias_p vdd 0 alcentro_stage2

* open output: the swing
vmid_open mid_open 0 {v_mid}
xopen mid_open mid_open open_p open_n bias_p vdd_open 0 alcentro_stage2
.csparam v_mid = {v_mid}
.csparam u_span = {u_span}

.control
set wr_singlescale
set wr_vecnames

op
let supply = -i(vdd)
wrdata stage2_op.dat supply

let low = v_mid - u_span
let high = v_mid + u_span
let step = u_span / 10
dc vmid_p $&low $&high $&step vout_p 0.4 1.2 0.02
let sink = -i(vout_p)
let mid = v(mid_p)
let out = v(out_p)
* the nested sweep repeats its scale, so the points are numbered instead
let point = vector(length(sink))
setscale point
wrdata stage2_grid.dat mid out sink

let low = v_mid - 0.3
let high = v_mid + 0.3
dc vmid_open $&low $&high 1m
let out = v(open_p)
wrdata stage2_open.dat out

* the two-port of one side, driven differentially mid first and then out, so that the capacitance
* between the sides loads each node as it does in the differential loop
ac dec 10 100k 100meg
let y11 = -i(vmid_p) / 0.5
let y21 = -i(vout_p) / 0.5
wrdata stage2_ac_mid.dat y11 y21

alter @vmid_p[acmag] = 0
alter @vmid_n[acmag] = 0
alter @vout_p[acmag] = 0.5
alter @vout_n[acmag] = 0.5
alter @vout_n[acphase] = 180
ac dec 10 100k 100meg
let y12 = -i(vmid_p) / 0.5
let y22 = -i(vout_p) / 0.5
wrdata stage2_ac_out.dat y12 y22
.endc
.end
