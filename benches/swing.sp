alcentro output swing, dc sweep of the differential input
.include benches/fixture.spice

* the negative source mirrors the positive one about 0.4 V, so the sweep is purely differential
vsrc_p src_p 0 0.4
vcentre centre 0 0.4
emirror src_n centre centre src_p 1

.control
save v(src_p) v(src_n) v(out_p) v(out_n)
dc vsrc_p 0.175 0.625 1m
let vin = v(src_p) - v(src_n)
let vout = v(out_p) - v(out_n)
set wr_singlescale
set wr_vecnames
wrdata swing.dat vin vout
.endc
.end
