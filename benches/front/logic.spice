* the sequencer and the adc's conversion timer inside ngspice, and the adc's sampling network
* each deck sets the register inputs scan, mask0 to mask8 and channel0 to channel3, and the sense points

* 50 MHz telemetry clock with 0.1 ns edges, reset released between edges
vclock clk 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
vreset rst_n 0 pwl(0 0 15n 0 15.1n {vdd})

* inputs most significant bit first, as the cosimulation maps them
areceive [clk rst_n scan mask8 mask7 mask6 mask5 mask4 mask3 mask2 mask1 mask0
+ channel3 channel2 channel1 channel0]
+ [d_clk d_rst_n d_scan d_mask8 d_mask7 d_mask6 d_mask5 d_mask4 d_mask3 d_mask2 d_mask1 d_mask0
+ d_channel3 d_channel2 d_channel1 d_channel0] receiver
alogic [d_clk d_rst_n d_scan d_mask8 d_mask7 d_mask6 d_mask5 d_mask4 d_mask3 d_mask2 d_mask1 d_mask0
+ d_channel3 d_channel2 d_channel1 d_channel0]
+ [d_on8 d_on7 d_on6 d_on5 d_on4 d_on3 d_on2 d_on1 d_on0 d_sample
+ d_position3 d_position2 d_position1 d_position0 d_convert d_track d_preset d_hold] sequencer

* the bridges stand for standard-cell outputs: 0.1 ns edges, a short delay
adrive [d_on8 d_on7 d_on6 d_on5 d_on4 d_on3 d_on2 d_on1 d_on0 d_sample d_convert d_track d_preset d_hold]
+ [on8 on7 on6 on5 on4 on3 on2 on1 on0 sample convert track preset hold] driver

.model receiver adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p)
* delay near a sky130hd flop's clock to output
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/front_logic.vvp"] delay=0.3n
.model driver dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=0.1n t_fall=0.1n)

* adc sampling network on each output, preset to the opposite full scale while converting
xadc_p out_p sampled_p convert track preset hold level_p vdd 0 adc_sampler
xadc_n out_n sampled_n convert track preset hold level_n vdd 0 adc_sampler
blevel_p level_p 0 v = 0.8 - 0.4 * tanh((v(out_p) - v(out_n)) / 10m)
blevel_n level_n 0 v = 0.8 + 0.4 * tanh((v(out_p) - v(out_n)) / 10m)

.subckt adc_sampler out sampled convert track preset hold level vdd vss
* transmission gate, about 200 Ohm over 0.4 to 1.2 V, so 1 pF follows the output
xtrack_n out track sampled vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtrack_p out convert sampled vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
* preset gate, as wide, so the capacitor reaches the preset level within the conversion
xpreset_n level preset sampled vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpreset_p level hold sampled vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
* sampling capacitor, 1 pF
xsample sampled vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends adc_sampler
