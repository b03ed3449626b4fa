alcentro model block run: miller network
.include setup.spice

vmid_p mid_p 0 dc {v_mid} ac 1
vout_p out_p 0 dc {v_out} ac 0
vmid_n mid_n 0 dc {v_mid} ac 0
vout_n out_n 0 dc {v_out} ac 1
xmiller mid_p mid_n out_p out_n 0 alcentro_miller

.control
ac dec 10 100k 100meg
let y11 = -i(vmid_p)
let y21 = -i(vout_p)
let y12 = -i(vmid_n)
let y22 = -i(vout_n)
set wr_singlescale
set wr_vecnames
wrdata miller_ac.dat y11 y21 y12 y22
.endc
.end
