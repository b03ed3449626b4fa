alcentro_miller compensation branches, the block alone
* catches a Miller capacitor or zero resistor drawn at the wrong size, a branch left open or returned
* to the other side, and a layout that loads one side more than the other

.param vmid=0.73
.param vout=0.8

xdut mid_p mid_n out_p out_n 0 alcentro_miller

* mid nodes at stage 2's gate level, driven differentially as stage 1 drives them
vmid_p mid_p 0 dc {vmid} ac 0.5
vmid_n mid_n 0 dc {vmid} ac 0.5 180

* outputs held at their common mode, as stage 2's low output impedance holds them; the branch
* current is read in these holds, where the output stage sees it
vout_p out_p 0 dc {vout} ac 0
vout_n out_n 0 dc {vout} ac 0

.control
op
let mid_p = v(mid_p)
let mid_n = v(mid_n)
let zero_p = v(xdut.zero_p)
let zero_n = v(xdut.zero_n)
let out_p = v(out_p)
let out_n = v(out_n)
set wr_singlescale
set wr_vecnames
wrdata op.dat mid_p mid_n zero_p zero_n out_p out_n

* well below the zero for cc, near it for rz
ac lin 1 1k 1k
let mid_p = v(mid_p)
let mid_n = v(mid_n)
let hold_p = i(vout_p)
let hold_n = i(vout_n)
wrdata low.dat mid_p mid_n hold_p hold_n
ac lin 1 100meg 100meg
let mid_p = v(mid_p)
let mid_n = v(mid_n)
let hold_p = i(vout_p)
let hold_n = i(vout_n)
wrdata high.dat mid_p mid_n hold_p hold_n
.endc
.end
