alcentro slew rate of the 0.4 V differential step, rising and falling
.include benches/fixture.spice

* -0.2 V to +0.2 V differential at 100 ns and back at 700 ns, 1 ns edges about 0.4 V
vsrc_p src_p 0 pwl(0 0.3 100n 0.3 101n 0.5 700n 0.5 701n 0.3)
vsrc_n src_n 0 pwl(0 0.5 100n 0.5 101n 0.3 700n 0.3 701n 0.5)

.control
save v(out_p) v(out_n)
tran 0.1n 1300n 0 0.2n
let vdiff = v(out_p) - v(out_n)
set wr_singlescale
set wr_vecnames
wrdata slew.dat vdiff
.endc
.end
