alcentro_swap alone, on-resistance of the four paths, straight against crossed, gate edges, pin capacitance
* a missing contact or a thinner switch raises on_resistance_ohm, and a switch landed on the wrong
* amp pin or gate leaves its path open, so that path reads tens of kiloohms. A path drawn unlike its
* partner of the same leg shows as path_difference_ohm, a driver too weak as gate_edge_ns, and extra
* junction or wire on a pin as pin_cap_ff against its mirror pin.

* one instance a state, its own enable high and the other low; both sig pins on the swept leg and
* 15 uA drawn out of each amp pin, as the amplifier's input resistor draws it
xstraight feed_straight_p feed_straight_n out_straight_p out_straight_n enable_straight 0 vdd 0 alcentro_swap
xcrossed feed_crossed_p feed_crossed_n out_crossed_p out_crossed_n 0 enable_crossed vdd 0 alcentro_swap

rfeed_straight_p leg feed_straight_p 1m
rfeed_straight_n leg feed_straight_n 1m
rfeed_crossed_p leg feed_crossed_p 1m
rfeed_crossed_n leg feed_crossed_n 1m

iforce_straight_p out_straight_p 0 15u
iforce_straight_n out_straight_n 0 15u
iforce_crossed_p out_crossed_p 0 15u
iforce_crossed_n out_crossed_n 0 15u

vdd vdd 0 {vdd}
vleg leg 0 0.4

* enables high at dc, then off and on again with the 0.1 ns edges of the front end's bridges
venable_straight enable_straight 0 dc {vdd} pulse({vdd} 0 0.5n 0.1n 0.1n 2n 20n)
venable_crossed enable_crossed 0 dc {vdd} pulse({vdd} 0 0.5n 0.1n 0.1n 2n 20n)

* capacitance probes, each state driven once from the sig side and once from the amp side, the pins
* driven differentially so that coupling between the legs counts twice, as the amplifier sees it.
* The far side stands behind what it meets in the front end: the amplifier's 10 kOhm input resistor
* to its 0.25 V virtual ground, or the sense point's 100 Ohm and the mux switch's 80 Ohm.
xsig_straight sig_straight_p sig_straight_n input_straight_p input_straight_n vdd 0 vdd 0 alcentro_swap
xsig_crossed sig_crossed_p sig_crossed_n input_crossed_p input_crossed_n 0 vdd vdd 0 alcentro_swap
vground ground 0 0.25
rinput_straight_p input_straight_p ground 10k
rinput_straight_n input_straight_n ground 10k
rinput_crossed_p input_crossed_p ground 10k
rinput_crossed_n input_crossed_n ground 10k
vsig_straight_p sig_straight_p 0 dc 0.4 ac 0.5
vsig_straight_n sig_straight_n 0 dc 0.4 ac 0.5 180
vsig_crossed_p sig_crossed_p 0 dc 0.4 ac 0.5
vsig_crossed_n sig_crossed_n 0 dc 0.4 ac 0.5 180

xamp_straight source_straight_p source_straight_n amp_straight_p amp_straight_n vdd 0 vdd 0 alcentro_swap
xamp_crossed source_crossed_p source_crossed_n amp_crossed_p amp_crossed_n 0 vdd vdd 0 alcentro_swap
vsense sense 0 0.4
rsource_straight_p sense source_straight_p 180
rsource_straight_n sense source_straight_n 180
rsource_crossed_p sense source_crossed_p 180
rsource_crossed_n sense source_crossed_n 180
vamp_straight_p amp_straight_p 0 dc 0.4 ac 0.5
vamp_straight_n amp_straight_n 0 dc 0.4 ac 0.5 180
vamp_crossed_p amp_crossed_p 0 dc 0.4 ac 0.5
vamp_crossed_n amp_crossed_n 0 dc 0.4 ac 0.5 180

* a path drops about 0.2 mV on a 0.4 V leg and the path difference is a small part of that, so
* the sweep is solved far finer than the default tolerance
.options reltol=1e-6 vntol=1e-10 abstol=1e-12

.control
set wr_singlescale
set wr_vecnames
save v(leg) v(vdd) v(feed_straight_p) v(feed_straight_n) v(out_straight_p) v(out_straight_n)
+ v(feed_crossed_p) v(feed_crossed_n) v(out_crossed_p) v(out_crossed_n)
+ v(xstraight.gate_straight) v(xcrossed.gate_crossed)
+ v(sig_straight_p) v(sig_straight_n) v(sig_crossed_p) v(sig_crossed_n)
+ v(amp_straight_p) v(amp_straight_n) v(amp_crossed_p) v(amp_crossed_n)
+ i(vsig_straight_p) i(vsig_straight_n) i(vsig_crossed_p) i(vsig_crossed_n)
+ i(vamp_straight_p) i(vamp_straight_n) i(vamp_crossed_p) i(vamp_crossed_n)

* leg sweep
dc vleg 0.3 0.5 0.01
let straight_p = (v(feed_straight_p) - v(out_straight_p)) / @iforce_straight_p[dc]
let straight_n = (v(feed_straight_n) - v(out_straight_n)) / @iforce_straight_n[dc]
let crossed_p = (v(feed_crossed_p) - v(out_crossed_n)) / @iforce_crossed_n[dc]
let crossed_n = (v(feed_crossed_n) - v(out_crossed_p)) / @iforce_crossed_p[dc]
wrdata resistance.dat straight_p straight_n crossed_p crossed_n

* pin admittance, far below the pole of a pin and its far side
ac lin 1 10meg 10meg
let straight_sig_p = v(sig_straight_p)
let straight_sig_n = v(sig_straight_n)
let straight_amp_p = v(amp_straight_p)
let straight_amp_n = v(amp_straight_n)
let straight_sig_p_current = i(vsig_straight_p)
let straight_sig_n_current = i(vsig_straight_n)
let straight_amp_p_current = i(vamp_straight_p)
let straight_amp_n_current = i(vamp_straight_n)
let crossed_sig_p = v(sig_crossed_p)
let crossed_sig_n = v(sig_crossed_n)
let crossed_amp_p = v(amp_crossed_p)
let crossed_amp_n = v(amp_crossed_n)
let crossed_sig_p_current = i(vsig_crossed_p)
let crossed_sig_n_current = i(vsig_crossed_n)
let crossed_amp_p_current = i(vamp_crossed_p)
let crossed_amp_n_current = i(vamp_crossed_n)
wrdata capacitance.dat straight_sig_p straight_sig_n straight_amp_p straight_amp_n
+ straight_sig_p_current straight_sig_n_current straight_amp_p_current straight_amp_n_current
+ crossed_sig_p crossed_sig_n crossed_amp_p crossed_amp_n
+ crossed_sig_p_current crossed_sig_n_current crossed_amp_p_current crossed_amp_n_current

* gate edges with the leg currents off and the sig pins behind the sense point and mux switch
alter iforce_straight_p dc = 0
alter iforce_straight_n dc = 0
alter iforce_crossed_p dc = 0
alter iforce_crossed_n dc = 0
alter rfeed_straight_p = 180
alter rfeed_straight_n = 180
alter rfeed_crossed_p = 180
alter rfeed_crossed_n = 180
tran 10p 4.5n 0 10p
let gate_straight = v(xstraight.gate_straight)
let gate_crossed = v(xcrossed.gate_crossed)
let supply = v(vdd)
wrdata edges.dat gate_straight gate_crossed supply
.endc
.end
