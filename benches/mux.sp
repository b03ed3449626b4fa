alcentro_mux alone, on-resistance and leg difference of every position, gate edges and sig capacitance
* a missing contact raises on_resistance_ohm, and a leg left open or a gate on the wrong enable leaves
* that leg off, so it reads tens of kiloohms. An asymmetric drawing shows as leg_difference_ohm, a
* driver too weak as gate_edge_ns, and extra drain or wire on sig as sig_cap_ff.

* one mux a position, with only that position's enable high and every channel pin and zero_ref on
* the swept leg, so each open switch stands across the leg it measures and one sweep gives all 18 legs
xmux0 leg leg leg leg leg leg leg leg leg
+ leg leg leg leg leg leg leg leg enable0 0 0 0 0 0 0 0 0 sig0_p sig0_n vdd 0 alcentro_mux
xmux1 leg leg leg leg leg leg leg leg leg
+ leg leg leg leg leg leg leg leg 0 enable1 0 0 0 0 0 0 0 sig1_p sig1_n vdd 0 alcentro_mux
xmux2 leg leg leg leg leg leg leg leg leg
+ leg leg leg leg leg leg leg leg 0 0 enable2 0 0 0 0 0 0 sig2_p sig2_n vdd 0 alcentro_mux
xmux3 leg leg leg leg leg leg leg leg leg
+ leg leg leg leg leg leg leg leg 0 0 0 enable3 0 0 0 0 0 sig3_p sig3_n vdd 0 alcentro_mux
xmux4 leg leg leg leg leg leg leg leg leg
+ leg leg leg leg leg leg leg leg 0 0 0 0 enable4 0 0 0 0 sig4_p sig4_n vdd 0 alcentro_mux
xmux5 leg leg leg leg leg leg leg leg leg
+ leg leg leg leg leg leg leg leg 0 0 0 0 0 enable5 0 0 0 sig5_p sig5_n vdd 0 alcentro_mux
xmux6 leg leg leg leg leg leg leg leg leg
+ leg leg leg leg leg leg leg leg 0 0 0 0 0 0 enable6 0 0 sig6_p sig6_n vdd 0 alcentro_mux
xmux7 leg leg leg leg leg leg leg leg leg
+ leg leg leg leg leg leg leg leg 0 0 0 0 0 0 0 enable7 0 sig7_p sig7_n vdd 0 alcentro_mux
xmux8 leg leg leg leg leg leg leg leg leg
+ leg leg leg leg leg leg leg leg 0 0 0 0 0 0 0 0 enable8 sig8_p sig8_n vdd 0 alcentro_mux

vdd vdd 0 {vdd}
vleg leg 0 0.4

* enables high at dc, then off and on again with the 0.1 ns edges of the front end's bridges
venable0 enable0 0 dc {vdd} pulse({vdd} 0 0.5n 0.1n 0.1n 2n 20n)
venable1 enable1 0 dc {vdd} pulse({vdd} 0 0.5n 0.1n 0.1n 2n 20n)
venable2 enable2 0 dc {vdd} pulse({vdd} 0 0.5n 0.1n 0.1n 2n 20n)
venable3 enable3 0 dc {vdd} pulse({vdd} 0 0.5n 0.1n 0.1n 2n 20n)
venable4 enable4 0 dc {vdd} pulse({vdd} 0 0.5n 0.1n 0.1n 2n 20n)
venable5 enable5 0 dc {vdd} pulse({vdd} 0 0.5n 0.1n 0.1n 2n 20n)
venable6 enable6 0 dc {vdd} pulse({vdd} 0 0.5n 0.1n 0.1n 2n 20n)
venable7 enable7 0 dc {vdd} pulse({vdd} 0 0.5n 0.1n 0.1n 2n 20n)
venable8 enable8 0 dc {vdd} pulse({vdd} 0 0.5n 0.1n 0.1n 2n 20n)

* leg current drawn out of sig as the input resistor draws it in the front end
iforce0_p sig0_p 0 15u
iforce0_n sig0_n 0 15u
iforce1_p sig1_p 0 15u
iforce1_n sig1_n 0 15u
iforce2_p sig2_p 0 15u
iforce2_n sig2_n 0 15u
iforce3_p sig3_p 0 15u
iforce3_n sig3_n 0 15u
iforce4_p sig4_p 0 15u
iforce4_n sig4_n 0 15u
iforce5_p sig5_p 0 15u
iforce5_n sig5_n 0 15u
iforce6_p sig6_p 0 15u
iforce6_n sig6_n 0 15u
iforce7_p sig7_p 0 15u
iforce7_n sig7_n 0 15u
iforce8_p sig8_p 0 15u
iforce8_n sig8_n 0 15u

* capacitance probe: position 0 on, every channel and zero_ref behind 100 Ohm as in the front end.
* sig is driven differentially, so any coupling between the legs counts twice, as the amplifier's
* differential signal sees it.
xload ch0_p ch0_n ch1_p ch1_n ch2_p ch2_n ch3_p ch3_n ch4_p ch4_n ch5_p ch5_n ch6_p ch6_n ch7_p ch7_n
+ zero_ref vdd 0 0 0 0 0 0 0 0 load_p load_n vdd 0 alcentro_mux
vsense sense 0 0.4
rsrc0_p sense ch0_p 100
rsrc0_n sense ch0_n 100
rsrc1_p sense ch1_p 100
rsrc1_n sense ch1_n 100
rsrc2_p sense ch2_p 100
rsrc2_n sense ch2_n 100
rsrc3_p sense ch3_p 100
rsrc3_n sense ch3_n 100
rsrc4_p sense ch4_p 100
rsrc4_n sense ch4_n 100
rsrc5_p sense ch5_p 100
rsrc5_n sense ch5_n 100
rsrc6_p sense ch6_p 100
rsrc6_n sense ch6_n 100
rsrc7_p sense ch7_p 100
rsrc7_n sense ch7_n 100
rzero sense zero_ref 100
vhold_p load_p 0 dc 0.4 ac 0.5
vhold_n load_n 0 dc 0.4 ac 0.5 180

* a leg drops under 1.5 mV and the leg difference is a small part of that, so the sweep is solved
* far finer than the default tolerance
.options reltol=1e-5 vntol=1e-9

.control
set wr_singlescale
set wr_vecnames
save v(leg) v(vdd) v(load_p) v(load_n) i(vhold_p) i(vhold_n)
+ v(sig0_p) v(sig0_n) v(sig1_p) v(sig1_n) v(sig2_p) v(sig2_n) v(sig3_p) v(sig3_n) v(sig4_p) v(sig4_n)
+ v(sig5_p) v(sig5_n) v(sig6_p) v(sig6_n) v(sig7_p) v(sig7_n) v(sig8_p) v(sig8_n)
+ v(xmux0.gate0) v(xmux1.gate1) v(xmux2.gate2) v(xmux3.gate3) v(xmux4.gate4) v(xmux5.gate5)
+ v(xmux6.gate6) v(xmux7.gate7) v(xmux8.gate8)

* leg sweep
dc vleg 0.3 0.5 0.01
let resistance0_p = (v(leg) - v(sig0_p)) / @iforce0_p[dc]
let resistance0_n = (v(leg) - v(sig0_n)) / @iforce0_n[dc]
let resistance1_p = (v(leg) - v(sig1_p)) / @iforce1_p[dc]
let resistance1_n = (v(leg) - v(sig1_n)) / @iforce1_n[dc]
let resistance2_p = (v(leg) - v(sig2_p)) / @iforce2_p[dc]
let resistance2_n = (v(leg) - v(sig2_n)) / @iforce2_n[dc]
let resistance3_p = (v(leg) - v(sig3_p)) / @iforce3_p[dc]
let resistance3_n = (v(leg) - v(sig3_n)) / @iforce3_n[dc]
let resistance4_p = (v(leg) - v(sig4_p)) / @iforce4_p[dc]
let resistance4_n = (v(leg) - v(sig4_n)) / @iforce4_n[dc]
let resistance5_p = (v(leg) - v(sig5_p)) / @iforce5_p[dc]
let resistance5_n = (v(leg) - v(sig5_n)) / @iforce5_n[dc]
let resistance6_p = (v(leg) - v(sig6_p)) / @iforce6_p[dc]
let resistance6_n = (v(leg) - v(sig6_n)) / @iforce6_n[dc]
let resistance7_p = (v(leg) - v(sig7_p)) / @iforce7_p[dc]
let resistance7_n = (v(leg) - v(sig7_n)) / @iforce7_n[dc]
let resistance8_p = (v(leg) - v(sig8_p)) / @iforce8_p[dc]
let resistance8_n = (v(leg) - v(sig8_n)) / @iforce8_n[dc]
wrdata resistance.dat resistance0_p resistance0_n resistance1_p resistance1_n resistance2_p resistance2_n
+ resistance3_p resistance3_n resistance4_p resistance4_n resistance5_p resistance5_n
+ resistance6_p resistance6_n resistance7_p resistance7_n resistance8_p resistance8_n

* sig admittance, far below the pole of the on leg and its 100 Ohm
ac lin 1 10meg 10meg
let sig_p = v(load_p)
let sig_n = v(load_n)
let hold_p = i(vhold_p)
let hold_n = i(vhold_n)
wrdata capacitance.dat sig_p sig_n hold_p hold_n

* gate edges, with the leg currents off so that no open sig node is pulled away
alter iforce0_p dc = 0
alter iforce0_n dc = 0
alter iforce1_p dc = 0
alter iforce1_n dc = 0
alter iforce2_p dc = 0
alter iforce2_n dc = 0
alter iforce3_p dc = 0
alter iforce3_n dc = 0
alter iforce4_p dc = 0
alter iforce4_n dc = 0
alter iforce5_p dc = 0
alter iforce5_n dc = 0
alter iforce6_p dc = 0
alter iforce6_n dc = 0
alter iforce7_p dc = 0
alter iforce7_n dc = 0
alter iforce8_p dc = 0
alter iforce8_n dc = 0
tran 10p 4.5n 0 10p
let gate0 = v(xmux0.gate0)
let gate1 = v(xmux1.gate1)
let gate2 = v(xmux2.gate2)
let gate3 = v(xmux3.gate3)
let gate4 = v(xmux4.gate4)
let gate5 = v(xmux5.gate5)
let gate6 = v(xmux6.gate6)
let gate7 = v(xmux7.gate7)
let gate8 = v(xmux8.gate8)
let supply = v(vdd)
wrdata edges.dat gate0 gate1 gate2 gate3 gate4 gate5 gate6 gate7 gate8 supply
.endc
.end
