* alcentro_swap
.subckt alcentro_swap sig_p sig_n amp_p amp_n straight crossed vdd vss

* straight and crossed paths, 162/0.15: 14.9 Ohm at ss_hot and a 0.5 V leg, the narrowest under 15 Ohm,
* because every um adds about 4.8 fF to a leg as drawn; not lvt, for the same leakage reason as the mux;
* sig on the outer drains, shared between a leg's two switches
xstraight_p sig_p gate_straight amp_p vss sky130_fd_pr__nfet_01v8 w=162 l=0.15 nf=24 ad=23.49 as=25.4475 pd=168.96 ps=183.04
xstraight_n sig_n gate_straight amp_n vss sky130_fd_pr__nfet_01v8 w=162 l=0.15 nf=24 ad=23.49 as=25.4475 pd=168.96 ps=183.04
xcrossed_p sig_p gate_crossed amp_n vss sky130_fd_pr__nfet_01v8 w=162 l=0.15 nf=24 ad=23.49 as=25.4475 pd=168.96 ps=183.04
xcrossed_n sig_n gate_crossed amp_p vss sky130_fd_pr__nfet_01v8 w=162 l=0.15 nf=24 ad=23.49 as=25.4475 pd=168.96 ps=183.04

* enable buffers; the first inverter is a quarter of the driver
xinvert_straight_n off_straight straight vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xinvert_straight_p off_straight straight vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xinvert_crossed_n off_crossed crossed vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xinvert_crossed_p off_crossed crossed vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* gate drivers, 8/16: two switch gates of about 0.25 pF each in under 0.4 ns at ss_cold, against 1 ns
xdrive_straight_n gate_straight off_straight vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xdrive_straight_p gate_straight off_straight vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xdrive_crossed_n gate_crossed off_crossed vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xdrive_crossed_p gate_crossed off_crossed vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9

.ends alcentro_swap
