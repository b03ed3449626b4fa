* alcentro_swap
.subckt alcentro_swap sig_p sig_n amp_p amp_n straight crossed vdd vss

* straight and crossed paths, 180/0.15: position_error needs each leg's resistance nearly flat over
* 0.3 to 0.5 V, so at most 15 Ohm at ss_hot and 0.5 V; not lvt, for the same leakage reason as the mux
xstraight_p sig_p gate_straight amp_p vss sky130_fd_pr__nfet_01v8 w=180 l=0.15 nf=24 ad=26.1 as=28.275 pd=186.96 ps=202.54
xstraight_n sig_n gate_straight amp_n vss sky130_fd_pr__nfet_01v8 w=180 l=0.15 nf=24 ad=26.1 as=28.275 pd=186.96 ps=202.54
xcrossed_p sig_p gate_crossed amp_n vss sky130_fd_pr__nfet_01v8 w=180 l=0.15 nf=24 ad=26.1 as=28.275 pd=186.96 ps=202.54
xcrossed_n sig_n gate_crossed amp_p vss sky130_fd_pr__nfet_01v8 w=180 l=0.15 nf=24 ad=26.1 as=28.275 pd=186.96 ps=202.54

* enable buffers; the first inverter is a quarter of the driver
xinvert_straight_n off_straight straight vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=4 ad=0.29 as=0.435 pd=3.16 ps=4.74
xinvert_straight_p off_straight straight vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xinvert_crossed_n off_crossed crossed vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=4 ad=0.29 as=0.435 pd=3.16 ps=4.74
xinvert_crossed_p off_crossed crossed vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74

* gate drivers, 8/16: two switch gates of about 0.3 pF each within a 1 ns edge
xdrive_straight_n gate_straight off_straight vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.305 pd=12.64 ps=14.22
xdrive_straight_p gate_straight off_straight vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.61 pd=20.64 ps=23.22
xdrive_crossed_n gate_crossed off_crossed vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.305 pd=12.64 ps=14.22
xdrive_crossed_p gate_crossed off_crossed vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.61 pd=20.64 ps=23.22

.ends alcentro_swap
