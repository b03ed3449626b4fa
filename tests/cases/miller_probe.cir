miller_low.dat, miller_high.dat, miller_op.dat, their swapped copies and miller_probe.log generator, run as: ngspice -b miller_probe.cir > miller_probe.log
* ideal branches held as on the miller bench: 2 kohm and 0.5 pf on the p side, 2.4 kohm and
* 0.6 pf on the n side, then the two sides exchanged; the mid nodes carry 80 ff of their own,
* which the out holds never see
.param rzp=2k rzn=2.4k ccp=0.5p ccn=0.6p

vmid_p mid_p 0 dc 0.73 ac 0.5
vmid_n mid_n 0 dc 0.73 ac 0.5 180
rzp mid_p zero_p {rzp}
rzn mid_n zero_n {rzn}
ccp zero_p out_p {ccp}
ccn zero_n out_n {ccn}
cmid_p mid_p 0 80f
cmid_n mid_n 0 80f
vout_p out_p 0 dc 0.8 ac 0
vout_n out_n 0 dc 0.8 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let mid_p = v(mid_p)
let mid_n = v(mid_n)
let zero_p = v(zero_p)
let zero_n = v(zero_n)
let out_p = v(out_p)
let out_n = v(out_n)
wrdata miller_op.dat mid_p mid_n zero_p zero_n out_p out_n

ac lin 1 1k 1k
let mid_p = v(mid_p)
let mid_n = v(mid_n)
let hold_p = i(vout_p)
let hold_n = i(vout_n)
wrdata miller_low.dat mid_p mid_n hold_p hold_n
ac lin 1 100meg 100meg
let mid_p = v(mid_p)
let mid_n = v(mid_n)
let hold_p = i(vout_p)
let hold_n = i(vout_n)
wrdata miller_high.dat mid_p mid_n hold_p hold_n

alter rzp 2.4k
alter rzn 2k
alter ccp 0.6p
alter ccn 0.5p
ac lin 1 1k 1k
let mid_p = v(mid_p)
let mid_n = v(mid_n)
let hold_p = i(vout_p)
let hold_n = i(vout_n)
wrdata miller_swapped_low.dat mid_p mid_n hold_p hold_n
ac lin 1 100meg 100meg
let mid_p = v(mid_p)
let mid_n = v(mid_n)
let hold_p = i(vout_p)
let hold_n = i(vout_n)
wrdata miller_swapped_high.dat mid_p mid_n hold_p hold_n
.endc
.end
