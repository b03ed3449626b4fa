alcentro model block run: miller network
.include setup.spice

vmid_p mid_p 0 dc {v_mid} ac 0.5
vmid_n mid_n 0 dc {v_mid} ac 0.5 180
vout_p out_p 0 dc {v_out} ac 0
vout_n out_n 0 dc {v_out} ac 0
xmiller mid_p mid_n out_p out_n 0 alcentro_miller

.control
set wr_singlescale
set wr_vecnames

* the two-port of one side, driven differentially mid first and then out, so that the capacitance
* between the sides loads each node as it does in the differential loop
ac dec 10 100k 100meg
let y11 = -i(vmid_p) / 0.5
let y21 = -i(vout_p) / 0.5
wrdata miller_ac_mid.dat y11 y21

alter @vmid_p[acmag] = 0
alter @vmid_n[acmag] = 0
alter @vout_p[acmag] = 0.5
alter @vout_n[acmag] = 0.5
alter @vout_n[acphase] = 180
ac dec 10 100k 100meg
let y12 = -i(vmid_p) / 0.5
let y22 = -i(vout_p) / 0.5
wrdata miller_ac_out.dat y12 y22
.endc
.end
