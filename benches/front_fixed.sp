alcentro front end taking strobes of one sense point at +full scale through a reset with the sequencer in ngspice
* the adc clears its capacitors to vss, the largest kick that a track window absorbs; a reset written in
* the second strobe cycle must leave that strobe whole and its held sample equal to the output settled
* before it, although its switch opens under the sampler
.include benches/front_fixture.spice
.include benches/front/logic.spice

* sense point 1 at +full scale, the rest in range
vsrc0_p src0_p 0 0.4
vsrc0_n src0_n 0 0.4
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

* held across two rising edges at power-up and released between edges, then written low 0.45 ns after
* the edge that raises the second strobe and held for three cycles
vreset rst_n 0 pwl(0 0 35n 0 35.1n {vdd} 1030.45n {vdd} 1030.55n 0 1095n 0 1095.1n {vdd})

* fixed on position 1
vscan scan 0 0
vmask0 mask0 0 0
vmask1 mask1 0 0
vmask2 mask2 0 0
vmask3 mask3 0 0
vmask4 mask4 0 0
vmask5 mask5 0 0
vmask6 mask6 0 0
vmask7 mask7 0 0
vmask8 mask8 0 0
vchannel0 channel0 0 {vdd}
vchannel1 channel1 0 0
vchannel2 channel2 0 0
vchannel3 channel3 0 0

* swap mode off, so straight stays on as before
vswap swap 0 0

* the adc clears both plates of its capacitors to vss while converting
xadc_p out_p top_p bottom_p bottom_on top_on top_off clear_on vdd 0 adc_sampler
xadc_n out_n top_n bottom_n bottom_on top_on top_off clear_on vdd 0 adc_sampler

* the 0.1% band is as narrow as the default tolerances, so they are tightened tenfold
.options reltol=1e-4 vntol=1e-7 abstol=1e-13

.control
save v(out_p) v(out_n) v(top_p) v(bottom_p) v(top_n) v(bottom_n) v(clk) v(sample) v(convert) v(busy)
+ v(bottom_on) v(top_on) v(top_off) v(vdd) v(on0) v(on1) v(on2) v(on3) v(on4) v(on5) v(on6) v(on7) v(on8)
+ v(straight) v(crossed)
tran 0.1n 1.92u 0 0.2n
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
