* alcentro_mux
.subckt alcentro_mux ch0_p ch0_n ch1_p ch1_n ch2_p ch2_n ch3_p ch3_n ch4_p ch4_n ch5_p ch5_n ch6_p ch6_n
+ ch7_p ch7_n zero_ref on0 on1 on2 on3 on4 on5 on6 on7 on8 sig_p sig_n vdd vss

* channel switches, 30/0.15 for 80 Ohm a leg at ss_hot and 0.5 V against 100 Ohm; not lvt, whose
* leakage into a dead sensor at ff_hot is over a hundred times larger; drains outside, shared on sig
xswitch0_p sig_p gate0 ch0_p vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
xswitch0_n sig_n gate0 ch0_n vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
xswitch1_p sig_p gate1 ch1_p vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
xswitch1_n sig_n gate1 ch1_n vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
xswitch2_p sig_p gate2 ch2_p vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
xswitch2_n sig_n gate2 ch2_n vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
xswitch3_p sig_p gate3 ch3_p vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
xswitch3_n sig_n gate3 ch3_n vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
xswitch4_p sig_p gate4 ch4_p vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
xswitch4_n sig_n gate4 ch4_n vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
xswitch5_p sig_p gate5 ch5_p vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
xswitch5_n sig_n gate5 ch5_n vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
xswitch6_p sig_p gate6 ch6_p vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
xswitch6_n sig_n gate6 ch6_n vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
xswitch7_p sig_p gate7 ch7_p vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
xswitch7_n sig_n gate7 ch7_n vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74

* zero, a channel switch a leg to zero_ref, so that its leg has a channel's resistance, junction and
* gate charge, and only the sense point's own 100 Ohm differs
xzero_p sig_p gate8 zero_ref vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
xzero_n sig_n gate8 zero_ref vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74

* enable buffers, four fingers each to fill a switch's pitch; the first inverter is the second's size
xinvert0_n off0 on0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=4 ad=0.29 as=0.435 pd=3.16 ps=4.74
xinvert0_p off0 on0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xinvert1_n off1 on1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=4 ad=0.29 as=0.435 pd=3.16 ps=4.74
xinvert1_p off1 on1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xinvert2_n off2 on2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=4 ad=0.29 as=0.435 pd=3.16 ps=4.74
xinvert2_p off2 on2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xinvert3_n off3 on3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=4 ad=0.29 as=0.435 pd=3.16 ps=4.74
xinvert3_p off3 on3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xinvert4_n off4 on4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=4 ad=0.29 as=0.435 pd=3.16 ps=4.74
xinvert4_p off4 on4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xinvert5_n off5 on5 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=4 ad=0.29 as=0.435 pd=3.16 ps=4.74
xinvert5_p off5 on5 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xinvert6_n off6 on6 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=4 ad=0.29 as=0.435 pd=3.16 ps=4.74
xinvert6_p off6 on6 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xinvert7_n off7 on7 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=4 ad=0.29 as=0.435 pd=3.16 ps=4.74
xinvert7_p off7 on7 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xinvert8_n off8 on8 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=4 ad=0.29 as=0.435 pd=3.16 ps=4.74
xinvert8_p off8 on8 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74

* gate drivers, 2/4: the switch gate's 10-90% edge stays near 0.3 ns against the 1 ns budget
xdrive0_n gate0 off0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=4 ad=0.29 as=0.435 pd=3.16 ps=4.74
xdrive0_p gate0 off0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xdrive1_n gate1 off1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=4 ad=0.29 as=0.435 pd=3.16 ps=4.74
xdrive1_p gate1 off1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xdrive2_n gate2 off2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=4 ad=0.29 as=0.435 pd=3.16 ps=4.74
xdrive2_p gate2 off2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xdrive3_n gate3 off3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=4 ad=0.29 as=0.435 pd=3.16 ps=4.74
xdrive3_p gate3 off3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xdrive4_n gate4 off4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=4 ad=0.29 as=0.435 pd=3.16 ps=4.74
xdrive4_p gate4 off4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xdrive5_n gate5 off5 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=4 ad=0.29 as=0.435 pd=3.16 ps=4.74
xdrive5_p gate5 off5 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xdrive6_n gate6 off6 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=4 ad=0.29 as=0.435 pd=3.16 ps=4.74
xdrive6_p gate6 off6 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xdrive7_n gate7 off7 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=4 ad=0.29 as=0.435 pd=3.16 ps=4.74
xdrive7_p gate7 off7 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xdrive8_n gate8 off8 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=4 ad=0.29 as=0.435 pd=3.16 ps=4.74
xdrive8_p gate8 off8 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74

.ends alcentro_mux
