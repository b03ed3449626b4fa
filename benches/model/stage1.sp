alcentro model block run: first stage
.include setup.spice

vdd vdd 0 {vdd}
vbias_p bias_p 0 {v_bias_p}
vdiff diff 0 dc 0 ac 0
bin_p drive_p 0 v = {v_in_cm} + v(diff) / 2
bin_n drive_n 0 v = {v_in_cm} - v(diff) / 2
vin_p in_p drive_p dc 0 ac 0.5
vin_n in_n drive_n dc 0 ac 0.5 180
vmid_p mid_p 0 dc {v_mid} ac 0
vmid_n mid_n 0 dc {v_mid} ac 0
vcontrol cm_control 0 dc {v_control} ac 0
xstage1 in_p in_n mid_p mid_n bias_p cm_control vdd 0 alcentro_stage1
.csparam v_control = {v_control}

.control
set wr_singlescale
set wr_vecnames

op
let supply = -i(vdd)
wrdata stage1_op.dat supply

* side current against the differential input, for gm1 and the tail's limit
dc vdiff -0.8 0.8 2m
let side = (-i(vmid_p) + i(vmid_n)) / 2
wrdata stage1_pair.dat side

* load current against cm_control, for the common-mode gain of the loads
let low = v_control - 0.01
let high = v_control + 0.01
dc vcontrol $&low $&high 1m
let sink = -i(vmid_p)
wrdata stage1_load.dat sink

* differential input admittance, with mid_p and mid_n held
ac dec 10 100k 100meg
let y_in = -i(vin_p) / 0.5
let y_forward = -i(vmid_p) / 0.5
wrdata stage1_input.dat y_in y_forward

* differential mid output admittance
alter @vin_p[acmag] = 0
alter @vin_n[acmag] = 0
alter @vmid_p[acmag] = 0.5
alter @vmid_n[acmag] = 0.5
alter @vmid_n[acphase] = 180
ac dec 10 100k 100meg
let y_mid = -i(vmid_p) / 0.5
wrdata stage1_mid.dat y_mid

* cm_control admittance, the gates of the four loads
alter @vmid_p[acmag] = 0
alter @vmid_n[acmag] = 0
alter @vcontrol[acmag] = 1
ac dec 10 100k 100meg
let y_control = -i(vcontrol)
wrdata stage1_control.dat y_control
.endc
.end
