alcentro front end scanning -full scale, +full scale and mid-scale with the sequencer in ngspice
* the adc holds each sample through its conversion and returns with it; the held sample is compared
* with the output settled at the end of the conversion, so charge from the sampler's own switches, or a
* track window too short for the amplifier, shows as a sample error
.include benches/front_fixture.spice
.include benches/front/logic.spice

* sense points 0 to 2 at -full scale, +full scale and mid-scale, the rest in range
vsrc0_p src0_p 0 0.3
vsrc0_n src0_n 0 0.5
vsrc1_p src1_p 0 0.5
vsrc1_n src1_n 0 0.3
vsrc2_p src2_p 0 0.4
vsrc2_n src2_n 0 0.4
vsrc3_p src3_p 0 0.4
vsrc3_n src3_n 0 0.4
vsrc4_p src4_p 0 0.4
vsrc4_n src4_n 0 0.4
vsrc5_p src5_p 0 0.4
vsrc5_n src5_n 0 0.4
vsrc6_p src6_p 0 0.4
vsrc6_n src6_n 0 0.4
vsrc7_p src7_p 0 0.4
vsrc7_n src7_n 0 0.4

* held across two rising edges at power-up, so zero is known, and released between edges
vreset rst_n 0 pwl(0 0 35n 0 35.1n {vdd})

* scan over positions 0 to 2, wrapping to 0 for the fourth strobe
vscan scan 0 {vdd}
vmask0 mask0 0 {vdd}
vmask1 mask1 0 {vdd}
vmask2 mask2 0 {vdd}
vmask3 mask3 0 0
vmask4 mask4 0 0
vmask5 mask5 0 0
vmask6 mask6 0 0
vmask7 mask7 0 0
vmask8 mask8 0 0
vchannel0 channel0 0 0
vchannel1 channel1 0 0
vchannel2 channel2 0 0
vchannel3 channel3 0 0

* swap mode off, so straight stays on as before
vswap swap 0 0

* the adc returns holding its last sample, so its reset switches stay off
xadc_p out_p top_p bottom_p bottom_on top_on top_off 0 vdd 0 adc_sampler
xadc_n out_n top_n bottom_n bottom_on top_on top_off 0 vdd 0 adc_sampler

* the 0.1% band is as narrow as the default tolerances, so they are tightened tenfold
.options reltol=1e-4 vntol=1e-7 abstol=1e-13

.control
save v(out_p) v(out_n) v(top_p) v(bottom_p) v(top_n) v(bottom_n) v(clk) v(sample) v(convert) v(busy)
+ v(bottom_on) v(top_on) v(top_off) v(vdd) v(on0) v(on1) v(on2) v(on3) v(on4) v(on5) v(on6) v(on7) v(on8)
+ v(straight) v(crossed)
tran 0.1n 2.36u 0 0.2n
let vdiff = v(out_p) - v(out_n)
let held = (v(top_p) - v(bottom_p)) - (v(top_n) - v(bottom_n))
let clock = v(clk)
let strobe = v(sample)
let converting = v(convert)
let busy = v(busy)
let bottom_gate = v(bottom_on)
let top_gate_n = v(top_on)
let top_gate_p = v(vdd) - v(top_off)
set wr_singlescale
set wr_vecnames
wrdata front.dat vdiff held clock strobe converting busy bottom_gate top_gate_n top_gate_p
+ on0 on1 on2 on3 on4 on5 on6 on7 on8 straight crossed
.endc
.end
