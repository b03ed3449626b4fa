* alcentro_stage1 as magic extracts it, and a later cell that reuses its instance names
.subckt alcentro_stage1 in_p in_n mid_p mid_n bias_p cm_control vdd vss
X0 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=4.5684 pd=26.1 as=73.0944 ps=417.60001 w=12.69 l=2
X1 tail bias_p vdd vdd sky130_fd_pr__pfet_01v8 ad=2.2842 pd=13.05 as=2.2842 ps=13.05 w=12.69 l=2
X4 mid_p in_p tail tail sky130_fd_pr__pfet_01v8 ad=1.8 pd=10.36 as=1.8 ps=10.36 w=10 l=1
X5 tail in_p mid_p tail sky130_fd_pr__pfet_01v8 ad=1.8 pd=10.36 as=1.8 ps=10.36 w=10 l=1
X12 tail tail tail tail sky130_fd_pr__pfet_01v8 ad=1.8 pd=10.36 as=124.884 ps=716.84003 w=10 l=1
X13 mid_p cm_control vss vss sky130_fd_pr__nfet_01v8 ad=1.08 pd=6.72 as=0.54 ps=3.36 w=3 l=2
X17 mid_n in_n tail tail sky130_fd_pr__pfet_01v8 ad=1.8 pd=10.36 as=1.8 ps=10.36 w=10 l=1
C0 tail vdd 0.21f
.ends
.subckt alcentro_feedback sig_p sig_n in_p in_n out_p out_n vss
xinp sig_p in_p vss sky130_fd_pr__res_high_po w=2 l=60
.ends alcentro_feedback
.subckt other a b vss
X13 a bias_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=2
.ends other
