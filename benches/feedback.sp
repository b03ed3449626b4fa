alcentro_feedback ratio and side-to-side match, the block alone
* catches a missing or extra unit in r_in, r_f or r_sh of one side, units of unlike heads, or
* a side wired to its own output: the gain leaves 4 or the sides part by far more than 0.3 mV

xdut sig_p sig_n in_p in_n out_p out_n 0 alcentro_feedback

* sense point at the 0.4 V common mode, driven straight so the gain is the network's own ratio
vcm cm 0 0.4
vdm dm 0 0
esig_p sig_p cm dm 0 0.5
esig_n sig_n cm dm 0 -0.5

* the ota as a high-gain differential servo, its outputs at the 0.8 V common-mode target
bout_p out_p 0 v = 0.8 + 5e4 * (v(in_p) - v(in_n))
bout_n out_n 0 v = 0.8 - 5e4 * (v(in_p) - v(in_n))

* pair gate capacitance and wire loads of alcentro
cgate_p in_p 0 0.3p
cgate_n in_n 0 0.3p
cwire_in_p in_p 0 10f
cwire_in_n in_n 0 10f

.control
dc vdm -0.1 0.1 0.1
let vdiff = v(out_p) - v(out_n)
let in_p = v(in_p)
let in_n = v(in_n)
set wr_singlescale
set wr_vecnames
wrdata network.dat vdiff in_p in_n
.endc
.end
