alcentro model block run: miller network
.include setup.spice

vmid_p mid_p 0 dc {v_mid} ac 1
vout_p out_p 0 dc {v_out} ac 0
vmid_n mid_n 0 dc {v_mid} ac 0
vout_n out_n 0 dc {v_out} ac 1
xmiller mid_p mid_n out_p out_n 0 alcentro_miller

.control
ac dec 10 100k 100meg
let y11_re = real(-i(vmid_p))
let y11_im = imag(-i(vmid_p))
let y21_re = real(-i(vout_p))
let y21_im = imag(-i(vout_p))
let y12_re = real(-i(vmid_n))
let y12_im = imag(-i(vmid_n))
let y22_re = real(-i(vout_n))
let y22_im = imag(-i(vout_n))
set wr_singlescale
set wr_vecnames
wrdata miller_ac.dat y11_re y11_im y21_re y21_im y12_re y12_im y22_re y22_im
.endc
.end
