alcentro front end, isolation of the off channels and switch on-resistance
.include benches/front_fixture.spice

* sign of the selected channel's full scale; rails = 0 keeps the other channels in range,
* 1 puts their p legs at vss and n legs at vdd, -1 the other way round
.param sign = 1
.param rails = 0
.param rest_p = {rails == 0 ? 0.4 : (rails > 0 ? 0 : vdd)}
.param rest_n = {rails == 0 ? 0.4 : (rails > 0 ? vdd : 0)}

* channel 0 selected
von0 on0 0 {vdd}
von1 on1 0 0
von2 on2 0 0
von3 on3 0 0
von4 on4 0 0
von5 on5 0 0
von6 on6 0 0
von7 on7 0 0
von8 on8 0 0
vstraight straight 0 {vdd}
vcrossed crossed 0 0

* sense points
vsrc0_p src0_p 0 {0.4 + 0.1 * sign}
vsrc0_n src0_n 0 {0.4 - 0.1 * sign}
vsrc1_p src1_p 0 {rest_p}
vsrc1_n src1_n 0 {rest_n}
vsrc2_p src2_p 0 {rest_p}
vsrc2_n src2_n 0 {rest_n}
vsrc3_p src3_p 0 {rest_p}
vsrc3_n src3_n 0 {rest_n}
vsrc4_p src4_p 0 {rest_p}
vsrc4_n src4_n 0 {rest_n}
vsrc5_p src5_p 0 {rest_p}
vsrc5_n src5_n 0 {rest_n}
vsrc6_p src6_p 0 {rest_p}
vsrc6_n src6_n 0 {rest_n}
vsrc7_p src7_p 0 {rest_p}
vsrc7_n src7_n 0 {rest_n}

* adc sampling capacitors
xload_p out_p 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xload_n out_n 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* on-resistance probe: a mux of its own with channel 0 on and every channel pin and zero_ref on the
* swept leg, so each open switch stands across the leg it measures
xprobe leg leg leg leg leg leg leg leg leg leg leg leg leg leg leg leg leg
+ on0 on1 on2 on3 on4 on5 on6 on7 on8 probe_p probe_n vdd 0 alcentro_mux
vleg leg 0 0.4
iforce_p 0 probe_p 10u
iforce_n 0 probe_n 10u

* the default reltol accepts a last step of 1.2 mV on a 1.2 V output, more than the half-LSB
* isolation limit, so the operating points are solved a hundred times finer
.options reltol=1e-5 vntol=1e-9

.control
set wr_singlescale
set wr_vecnames

* reference, rails, swapped, at each sign
op
alterparam rails = 1
reset
op
alterparam rails = -1
reset
op
alterparam sign = -1
alterparam rails = 0
reset
op
alterparam rails = 1
reset
op
alterparam rails = -1
reset
op
let plus_range = op1.v(out_p) - op1.v(out_n)
let plus_rails = op2.v(out_p) - op2.v(out_n)
let plus_swapped = op3.v(out_p) - op3.v(out_n)
let minus_range = op4.v(out_p) - op4.v(out_n)
let minus_rails = op5.v(out_p) - op5.v(out_n)
let minus_swapped = op6.v(out_p) - op6.v(out_n)
wrdata isolation.dat plus_range plus_rails plus_swapped minus_range minus_rails minus_swapped

* leg sweep
dc vleg 0.3 0.5 0.01
let resistance_p = (v(probe_p) - v(leg)) / @iforce_p[dc]
let resistance_n = (v(probe_n) - v(leg)) / @iforce_n[dc]
wrdata resistance.dat resistance_p resistance_n
.endc
.end
