alcentro model block run: first-stage balance
.include setup.spice

vdd vdd 0 {vdd}
vbias_p bias_p 0 {v_bias_p}
vin_p in_p 0 {v_in_cm}
vin_n in_n 0 {v_in_cm}
vmid_p mid_p 0 {v_mid}
vmid_n mid_n 0 {v_mid}
vcontrol cm_control 0 0.5
xstage1 in_p in_n mid_p mid_n bias_p cm_control vdd 0 alcentro_stage1

.control
dc vcontrol 0.3 1.0 1m
let control = v(cm_control)
let sink = -i(vmid_p) - i(vmid_n)
set wr_singlescale
set wr_vecnames
wrdata stage1_balance.dat control sink
.endc
.end
