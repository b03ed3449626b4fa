* the sequencer and the adc's conversion timer inside ngspice, and the adc's sampling network
* each deck drives rst_n, the register inputs swap, scan, mask0 to mask8 and channel0 to channel3, and
* the sense points, and places one sampler on each output

* 50 MHz telemetry clock with 0.1 ns edges
vclock clk 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)

* inputs most significant bit first, as the cosimulation maps them
areceive [clk rst_n swap scan mask8 mask7 mask6 mask5 mask4 mask3 mask2 mask1 mask0
+ channel3 channel2 channel1 channel0]
+ [d_clk d_rst_n d_swap d_scan d_mask8 d_mask7 d_mask6 d_mask5 d_mask4 d_mask3 d_mask2 d_mask1 d_mask0
+ d_channel3 d_channel2 d_channel1 d_channel0] receiver
alogic [d_clk d_rst_n d_swap d_scan d_mask8 d_mask7 d_mask6 d_mask5 d_mask4 d_mask3 d_mask2 d_mask1 d_mask0
+ d_channel3 d_channel2 d_channel1 d_channel0]
+ [d_on8 d_on7 d_on6 d_on5 d_on4 d_on3 d_on2 d_on1 d_on0 d_crossed d_straight d_sample d_sample_crossed
+ d_position3 d_position2 d_position1 d_position0 d_convert d_busy] sequencer

* the bridges stand for standard-cell outputs: 0.1 ns edges, a short delay
adrive [d_on8 d_on7 d_on6 d_on5 d_on4 d_on3 d_on2 d_on1 d_on0 d_crossed d_straight d_sample d_sample_crossed
+ d_convert d_busy]
+ [on8 on7 on6 on5 on4 on3 on2 on1 on0 crossed straight sample sample_crossed convert busy] driver

.model receiver adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p)
* delay near a sky130hd flop's clock to output
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/front_logic.vvp"] delay=0.3n
.model driver dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=0.1n t_fall=0.1n)

* lower-plate switches, open while converting
xbottom_drive convert bottom_on vdd 0 adc_inverter wn=1 wp=2

* the top-plate gates follow the lower-plate switches through a long-channel inverter into a 50 fF mim
* capacitor, so they open 1.6 ns later (3.3 ns at ss_cold, 1.0 ns at ff) and their charge finds the lower
* plates already floating
xdelay bottom_on delay_b vdd 0 adc_inverter wn=0.42 wp=0.84 l=0.5
xdelay_load delay_b 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xdelay_buffer delay_b delayed vdd 0 adc_inverter
xtop_off_drive delayed top_off vdd 0 adc_inverter wn=1 wp=2
xtop_on_drive top_off top_on vdd 0 adc_inverter wn=1 wp=2

* reset switches, for a deck whose adc clears its capacitors while busy
xbusy_buffer busy busy_b vdd 0 adc_inverter
xclear_drive busy_b clear_on vdd 0 adc_inverter

.subckt adc_inverter in out vdd vss wn=0.5 wp=1 l=0.15
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29 * wn} as={0.29 * wn} pd={2 * wn + 0.58}
+ ps={2 * wn + 0.58}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29 * wp} as={0.29 * wp} pd={2 * wp + 0.58}
+ ps={2 * wp + 0.58}
.ends adc_inverter

* 1 pF sampled on its lower plate, whose small switch opens first. the top-plate gate is lvt because a
* standard gate reaches 98 kOhm at 0.9 V at ss_cold, where neither half conducts. its charge then lands on
* the floating top plate, and the 100 fF load keeps that step within about 40 mV, so the lower plate never
* falls far enough below vss for its switch to leak the sample away
.subckt adc_sampler out top bottom bottom_on top_on top_off clear vdd vss
xtop_n out top_on top vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtop_p out top_off top vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtop_load top vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xbottom bottom bottom_on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xclear_top top clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclear_bottom bottom clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsample top bottom sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends adc_sampler
