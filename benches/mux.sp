alcentro_mux alone, on-resistance and leg difference of every position, gate edges, sig capacitance, enable charge
* a missing contact raises on_resistance_ohm, and a leg left open or a gate on the wrong enable leaves
* that leg off, so it reads tens of kiloohms. An asymmetric drawing shows as leg_difference_ohm, a
* driver too weak as gate_edge_ns, and extra drain or wire on sig as sig_cap_ff.
* An enable strap over one leg's rail adds its capacitance times the supply to
* leg_charge_difference_fc (0.18 fF, 1% of an edge's charge, reads 0.32 fC), and a leg with one finger
* more adds about a quarter of leg_charge_fc. A zero_ref strap over one rail gives its charge back as
* zero_ref settles to 0.4 V, so it shows only as sig_cap_p_ff against sig_cap_n_ff.

* one mux a position, with only that position's enable high and every channel pin and zero_ref
* behind its own 100 Ohm to the swept leg, so each open switch stands across the leg it measures and
* one sweep gives all 18 legs. The closed position's pins are bypassed until the transient, so that
* the sweep sees the leg itself, and each leg is read from its own pin.
.subckt sense_points ch0_p ch0_n ch1_p ch1_n ch2_p ch2_n ch3_p ch3_n ch4_p ch4_n ch5_p ch5_n
+ ch6_p ch6_n ch7_p ch7_n zero_ref common
rch0_p common ch0_p 100
rch0_n common ch0_n 100
rch1_p common ch1_p 100
rch1_n common ch1_n 100
rch2_p common ch2_p 100
rch2_n common ch2_n 100
rch3_p common ch3_p 100
rch3_n common ch3_n 100
rch4_p common ch4_p 100
rch4_n common ch4_n 100
rch5_p common ch5_p 100
rch5_n common ch5_n 100
rch6_p common ch6_p 100
rch6_n common ch6_n 100
rch7_p common ch7_p 100
rch7_n common ch7_n 100
rzero common zero_ref 100
.ends sense_points

xmux0 mux0_ch0_p mux0_ch0_n mux0_ch1_p mux0_ch1_n mux0_ch2_p mux0_ch2_n mux0_ch3_p mux0_ch3_n
+ mux0_ch4_p mux0_ch4_n mux0_ch5_p mux0_ch5_n mux0_ch6_p mux0_ch6_n mux0_ch7_p mux0_ch7_n mux0_zero
+ enable0 0 0 0 0 0 0 0 0 sig0_p sig0_n vdd 0 alcentro_mux
xsense0 mux0_ch0_p mux0_ch0_n mux0_ch1_p mux0_ch1_n mux0_ch2_p mux0_ch2_n mux0_ch3_p mux0_ch3_n
+ mux0_ch4_p mux0_ch4_n mux0_ch5_p mux0_ch5_n mux0_ch6_p mux0_ch6_n mux0_ch7_p mux0_ch7_n mux0_zero
+ leg sense_points
xmux1 mux1_ch0_p mux1_ch0_n mux1_ch1_p mux1_ch1_n mux1_ch2_p mux1_ch2_n mux1_ch3_p mux1_ch3_n
+ mux1_ch4_p mux1_ch4_n mux1_ch5_p mux1_ch5_n mux1_ch6_p mux1_ch6_n mux1_ch7_p mux1_ch7_n mux1_zero
+ 0 enable1 0 0 0 0 0 0 0 sig1_p sig1_n vdd 0 alcentro_mux
xsense1 mux1_ch0_p mux1_ch0_n mux1_ch1_p mux1_ch1_n mux1_ch2_p mux1_ch2_n mux1_ch3_p mux1_ch3_n
+ mux1_ch4_p mux1_ch4_n mux1_ch5_p mux1_ch5_n mux1_ch6_p mux1_ch6_n mux1_ch7_p mux1_ch7_n mux1_zero
+ leg sense_points
xmux2 mux2_ch0_p mux2_ch0_n mux2_ch1_p mux2_ch1_n mux2_ch2_p mux2_ch2_n mux2_ch3_p mux2_ch3_n
+ mux2_ch4_p mux2_ch4_n mux2_ch5_p mux2_ch5_n mux2_ch6_p mux2_ch6_n mux2_ch7_p mux2_ch7_n mux2_zero
+ 0 0 enable2 0 0 0 0 0 0 sig2_p sig2_n vdd 0 alcentro_mux
xsense2 mux2_ch0_p mux2_ch0_n mux2_ch1_p mux2_ch1_n mux2_ch2_p mux2_ch2_n mux2_ch3_p mux2_ch3_n
+ mux2_ch4_p mux2_ch4_n mux2_ch5_p mux2_ch5_n mux2_ch6_p mux2_ch6_n mux2_ch7_p mux2_ch7_n mux2_zero
+ leg sense_points
xmux3 mux3_ch0_p mux3_ch0_n mux3_ch1_p mux3_ch1_n mux3_ch2_p mux3_ch2_n mux3_ch3_p mux3_ch3_n
+ mux3_ch4_p mux3_ch4_n mux3_ch5_p mux3_ch5_n mux3_ch6_p mux3_ch6_n mux3_ch7_p mux3_ch7_n mux3_zero
+ 0 0 0 enable3 0 0 0 0 0 sig3_p sig3_n vdd 0 alcentro_mux
xsense3 mux3_ch0_p mux3_ch0_n mux3_ch1_p mux3_ch1_n mux3_ch2_p mux3_ch2_n mux3_ch3_p mux3_ch3_n
+ mux3_ch4_p mux3_ch4_n mux3_ch5_p mux3_ch5_n mux3_ch6_p mux3_ch6_n mux3_ch7_p mux3_ch7_n mux3_zero
+ leg sense_points
xmux4 mux4_ch0_p mux4_ch0_n mux4_ch1_p mux4_ch1_n mux4_ch2_p mux4_ch2_n mux4_ch3_p mux4_ch3_n
+ mux4_ch4_p mux4_ch4_n mux4_ch5_p mux4_ch5_n mux4_ch6_p mux4_ch6_n mux4_ch7_p mux4_ch7_n mux4_zero
+ 0 0 0 0 enable4 0 0 0 0 sig4_p sig4_n vdd 0 alcentro_mux
xsense4 mux4_ch0_p mux4_ch0_n mux4_ch1_p mux4_ch1_n mux4_ch2_p mux4_ch2_n mux4_ch3_p mux4_ch3_n
+ mux4_ch4_p mux4_ch4_n mux4_ch5_p mux4_ch5_n mux4_ch6_p mux4_ch6_n mux4_ch7_p mux4_ch7_n mux4_zero
+ leg sense_points
xmux5 mux5_ch0_p mux5_ch0_n mux5_ch1_p mux5_ch1_n mux5_ch2_p mux5_ch2_n mux5_ch3_p mux5_ch3_n
+ mux5_ch4_p mux5_ch4_n mux5_ch5_p mux5_ch5_n mux5_ch6_p mux5_ch6_n mux5_ch7_p mux5_ch7_n mux5_zero
+ 0 0 0 0 0 enable5 0 0 0 sig5_p sig5_n vdd 0 alcentro_mux
xsense5 mux5_ch0_p mux5_ch0_n mux5_ch1_p mux5_ch1_n mux5_ch2_p mux5_ch2_n mux5_ch3_p mux5_ch3_n
+ mux5_ch4_p mux5_ch4_n mux5_ch5_p mux5_ch5_n mux5_ch6_p mux5_ch6_n mux5_ch7_p mux5_ch7_n mux5_zero
+ leg sense_points
xmux6 mux6_ch0_p mux6_ch0_n mux6_ch1_p mux6_ch1_n mux6_ch2_p mux6_ch2_n mux6_ch3_p mux6_ch3_n
+ mux6_ch4_p mux6_ch4_n mux6_ch5_p mux6_ch5_n mux6_ch6_p mux6_ch6_n mux6_ch7_p mux6_ch7_n mux6_zero
+ 0 0 0 0 0 0 enable6 0 0 sig6_p sig6_n vdd 0 alcentro_mux
xsense6 mux6_ch0_p mux6_ch0_n mux6_ch1_p mux6_ch1_n mux6_ch2_p mux6_ch2_n mux6_ch3_p mux6_ch3_n
+ mux6_ch4_p mux6_ch4_n mux6_ch5_p mux6_ch5_n mux6_ch6_p mux6_ch6_n mux6_ch7_p mux6_ch7_n mux6_zero
+ leg sense_points
xmux7 mux7_ch0_p mux7_ch0_n mux7_ch1_p mux7_ch1_n mux7_ch2_p mux7_ch2_n mux7_ch3_p mux7_ch3_n
+ mux7_ch4_p mux7_ch4_n mux7_ch5_p mux7_ch5_n mux7_ch6_p mux7_ch6_n mux7_ch7_p mux7_ch7_n mux7_zero
+ 0 0 0 0 0 0 0 enable7 0 sig7_p sig7_n vdd 0 alcentro_mux
xsense7 mux7_ch0_p mux7_ch0_n mux7_ch1_p mux7_ch1_n mux7_ch2_p mux7_ch2_n mux7_ch3_p mux7_ch3_n
+ mux7_ch4_p mux7_ch4_n mux7_ch5_p mux7_ch5_n mux7_ch6_p mux7_ch6_n mux7_ch7_p mux7_ch7_n mux7_zero
+ leg sense_points
xmux8 mux8_ch0_p mux8_ch0_n mux8_ch1_p mux8_ch1_n mux8_ch2_p mux8_ch2_n mux8_ch3_p mux8_ch3_n
+ mux8_ch4_p mux8_ch4_n mux8_ch5_p mux8_ch5_n mux8_ch6_p mux8_ch6_n mux8_ch7_p mux8_ch7_n mux8_zero
+ 0 0 0 0 0 0 0 0 enable8 sig8_p sig8_n vdd 0 alcentro_mux
xsense8 mux8_ch0_p mux8_ch0_n mux8_ch1_p mux8_ch1_n mux8_ch2_p mux8_ch2_n mux8_ch3_p mux8_ch3_n
+ mux8_ch4_p mux8_ch4_n mux8_ch5_p mux8_ch5_n mux8_ch6_p mux8_ch6_n mux8_ch7_p mux8_ch7_n mux8_zero
+ leg sense_points

rbypass0_p leg mux0_ch0_p 1m
rbypass0_n leg mux0_ch0_n 1m
rbypass1_p leg mux1_ch1_p 1m
rbypass1_n leg mux1_ch1_n 1m
rbypass2_p leg mux2_ch2_p 1m
rbypass2_n leg mux2_ch2_n 1m
rbypass3_p leg mux3_ch3_p 1m
rbypass3_n leg mux3_ch3_n 1m
rbypass4_p leg mux4_ch4_p 1m
rbypass4_n leg mux4_ch4_n 1m
rbypass5_p leg mux5_ch5_p 1m
rbypass5_n leg mux5_ch5_n 1m
rbypass6_p leg mux6_ch6_p 1m
rbypass6_n leg mux6_ch6_n 1m
rbypass7_p leg mux7_ch7_p 1m
rbypass7_n leg mux7_ch7_n 1m
rbypass8 leg mux8_zero 1m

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

* in the transient each sig pin is held at 0.4 V, where the sense point holds it while a channel
* tracks, and the edge's charge is read in the holding source, which takes every charge that lands on
* the rail. Behind r_in, 9.9 kOhm against the closed leg's 140 Ohm, a virtual ground would see about 1%
* of it, and the OTA holds no virtual ground at these edges. The series resistor is open for the sweep.
rheld0_p sig0_p held0_p 1e12
vheld0_p held0_p 0 0.4
rheld0_n sig0_n held0_n 1e12
vheld0_n held0_n 0 0.4
rheld1_p sig1_p held1_p 1e12
vheld1_p held1_p 0 0.4
rheld1_n sig1_n held1_n 1e12
vheld1_n held1_n 0 0.4
rheld2_p sig2_p held2_p 1e12
vheld2_p held2_p 0 0.4
rheld2_n sig2_n held2_n 1e12
vheld2_n held2_n 0 0.4
rheld3_p sig3_p held3_p 1e12
vheld3_p held3_p 0 0.4
rheld3_n sig3_n held3_n 1e12
vheld3_n held3_n 0 0.4
rheld4_p sig4_p held4_p 1e12
vheld4_p held4_p 0 0.4
rheld4_n sig4_n held4_n 1e12
vheld4_n held4_n 0 0.4
rheld5_p sig5_p held5_p 1e12
vheld5_p held5_p 0 0.4
rheld5_n sig5_n held5_n 1e12
vheld5_n held5_n 0 0.4
rheld6_p sig6_p held6_p 1e12
vheld6_p held6_p 0 0.4
rheld6_n sig6_n held6_n 1e12
vheld6_n held6_n 0 0.4
rheld7_p sig7_p held7_p 1e12
vheld7_p held7_p 0 0.4
rheld7_n sig7_n held7_n 1e12
vheld7_n held7_n 0 0.4
rheld8_p sig8_p held8_p 1e12
vheld8_p held8_p 0 0.4
rheld8_n sig8_n held8_n 1e12
vheld8_n held8_n 0 0.4

* capacitance probe: position 0 on, every channel and zero_ref behind 100 Ohm as in the front end.
* sig is driven differentially, so any coupling between the legs counts twice, as the amplifier's
* differential signal sees it.
xload ch0_p ch0_n ch1_p ch1_n ch2_p ch2_n ch3_p ch3_n ch4_p ch4_n ch5_p ch5_n ch6_p ch6_n ch7_p ch7_n
+ zero_ref vdd 0 0 0 0 0 0 0 0 load_p load_n vdd 0 alcentro_mux
vsense sense 0 0.4
xsource ch0_p ch0_n ch1_p ch1_n ch2_p ch2_n ch3_p ch3_n ch4_p ch4_n ch5_p ch5_n ch6_p ch6_n ch7_p ch7_n
+ zero_ref sense sense_points
vhold_p load_p 0 dc 0.4 ac 0.5
vhold_n load_n 0 dc 0.4 ac 0.5 180

* a leg drops under 1.5 mV and the leg difference is a small part of that, so the sweep is solved
* far finer than the default tolerance. ngspice scales chgtol by reltol, so an edge's charge is kept to
* 1e-19 C a step, and abstol to 2e-21 C over a window, both far under 0.3 fC, 1% of an edge's charge.
.options reltol=1e-5 vntol=1e-9 abstol=1e-12 chgtol=1e-14

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(load_p) v(load_n) i(vhold_p) i(vhold_n)
+ v(sig0_p) v(sig0_n) v(sig1_p) v(sig1_n) v(sig2_p) v(sig2_n) v(sig3_p) v(sig3_n) v(sig4_p) v(sig4_n)
+ v(sig5_p) v(sig5_n) v(sig6_p) v(sig6_n) v(sig7_p) v(sig7_n) v(sig8_p) v(sig8_n)
+ v(mux0_ch0_p) v(mux0_ch0_n) v(mux1_ch1_p) v(mux1_ch1_n) v(mux2_ch2_p) v(mux2_ch2_n) v(mux3_ch3_p)
+ v(mux3_ch3_n) v(mux4_ch4_p) v(mux4_ch4_n) v(mux5_ch5_p) v(mux5_ch5_n) v(mux6_ch6_p) v(mux6_ch6_n)
+ v(mux7_ch7_p) v(mux7_ch7_n) v(mux8_zero)
+ v(xmux0.gate0) v(xmux1.gate1) v(xmux2.gate2) v(xmux3.gate3) v(xmux4.gate4) v(xmux5.gate5)
+ v(xmux6.gate6) v(xmux7.gate7) v(xmux8.gate8)
+ v(enable0) v(enable1) v(enable2) v(enable3) v(enable4) v(enable5) v(enable6) v(enable7) v(enable8)
+ i(vheld0_p) i(vheld0_n) i(vheld1_p) i(vheld1_n) i(vheld2_p) i(vheld2_n) i(vheld3_p) i(vheld3_n)
+ i(vheld4_p) i(vheld4_n) i(vheld5_p) i(vheld5_n) i(vheld6_p) i(vheld6_n) i(vheld7_p) i(vheld7_n)
+ i(vheld8_p) i(vheld8_n)
* leg sweep
dc vleg 0.3 0.5 0.01
let resistance0_p = (v(mux0_ch0_p) - v(sig0_p)) / @iforce0_p[dc]
let resistance0_n = (v(mux0_ch0_n) - v(sig0_n)) / @iforce0_n[dc]
let resistance1_p = (v(mux1_ch1_p) - v(sig1_p)) / @iforce1_p[dc]
let resistance1_n = (v(mux1_ch1_n) - v(sig1_n)) / @iforce1_n[dc]
let resistance2_p = (v(mux2_ch2_p) - v(sig2_p)) / @iforce2_p[dc]
let resistance2_n = (v(mux2_ch2_n) - v(sig2_n)) / @iforce2_n[dc]
let resistance3_p = (v(mux3_ch3_p) - v(sig3_p)) / @iforce3_p[dc]
let resistance3_n = (v(mux3_ch3_n) - v(sig3_n)) / @iforce3_n[dc]
let resistance4_p = (v(mux4_ch4_p) - v(sig4_p)) / @iforce4_p[dc]
let resistance4_n = (v(mux4_ch4_n) - v(sig4_n)) / @iforce4_n[dc]
let resistance5_p = (v(mux5_ch5_p) - v(sig5_p)) / @iforce5_p[dc]
let resistance5_n = (v(mux5_ch5_n) - v(sig5_n)) / @iforce5_n[dc]
let resistance6_p = (v(mux6_ch6_p) - v(sig6_p)) / @iforce6_p[dc]
let resistance6_n = (v(mux6_ch6_n) - v(sig6_n)) / @iforce6_n[dc]
let resistance7_p = (v(mux7_ch7_p) - v(sig7_p)) / @iforce7_p[dc]
let resistance7_n = (v(mux7_ch7_n) - v(sig7_n)) / @iforce7_n[dc]
let resistance8_p = (v(mux8_zero) - v(sig8_p)) / @iforce8_p[dc]
let resistance8_n = (v(mux8_zero) - v(sig8_n)) / @iforce8_n[dc]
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

* gate edges and enable charge, with the leg currents off, each sig held and the closed position's
* pins behind their 100 Ohm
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
foreach leg 0_p 0_n 1_p 1_n 2_p 2_n 3_p 3_n 4_p 4_n 5_p 5_n 6_p 6_n 7_p 7_n 8_p 8_n
  alter rheld$leg = 1m
end
foreach pin 0_p 0_n 1_p 1_n 2_p 2_n 3_p 3_n 4_p 4_n 5_p 5_n 6_p 6_n 7_p 7_n 8
  alter rbypass$pin = 1e12
end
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
let on0 = v(enable0)
let on1 = v(enable1)
let on2 = v(enable2)
let on3 = v(enable3)
let on4 = v(enable4)
let on5 = v(enable5)
let on6 = v(enable6)
let on7 = v(enable7)
let on8 = v(enable8)
foreach leg 0_p 0_n 1_p 1_n 2_p 2_n 3_p 3_n 4_p 4_n 5_p 5_n 6_p 6_n 7_p 7_n 8_p 8_n
  let current$leg = i(vheld$leg)
end
wrdata charge.dat on0 current0_p current0_n on1 current1_p current1_n on2 current2_p current2_n
+ on3 current3_p current3_n on4 current4_p current4_n on5 current5_p current5_n
+ on6 current6_p current6_n on7 current7_p current7_n on8 current8_p current8_n supply
.endc
.end
