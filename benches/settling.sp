alcentro settling of a 0.4 V differential step
.include benches/fixture.spice

* -0.2 V to +0.2 V differential about the 0.4 V source common mode, 1 ns edge centred at 100.5 ns
vsrc_p src_p 0 pwl(0 0.3 100n 0.3 101n 0.5)
vsrc_n src_n 0 pwl(0 0.5 100n 0.5 101n 0.3)

* the 0.1% band is as narrow as the default tolerances, so they are tightened tenfold
.options reltol=1e-4 vntol=1e-7 abstol=1e-13

.control
save v(out_p) v(out_n)
tran 0.1n 800n 0 0.2n
let vdiff = v(out_p) - v(out_n)
let vcm = (v(out_p) + v(out_n)) / 2
set wr_singlescale
set wr_vecnames
wrdata settle.dat vdiff vcm
.endc
.end
