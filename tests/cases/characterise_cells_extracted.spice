* The cells of bench noise
* alcentro_feedback, extracted by Magic
.subckt alcentro_feedback sig_p sig_n in_p in_n out_p out_n vss
X0 in_p net_2_5 vss sky130_fd_pr__res_high_po w=2 l=30
X1 net_2_5 sig_p vss sky130_fd_pr__res_high_po w=2 l=30
X2 sig_n in_n vss sky130_fd_pr__res_high_po w=2 l=60
X3 vss vss vss sky130_fd_pr__res_high_po w=2 l=60
X4 out_n in_p vss sky130_fd_pr__res_high_po w=2 l=240
X5 out_p in_n vss sky130_fd_pr__res_high_po w=2 l=240
X6 in_p vss vss sky130_fd_pr__res_high_po w=2 l=52
X7 in_n vss vss sky130_fd_pr__res_high_po w=2 l=52
Cw0 in_p vss 1.2e-15
.ends
* alcentro_miller, extracted by Magic
.subckt alcentro_miller mid_p mid_n out_p out_n vss
X0 zero_p mid_p vss sky130_fd_pr__res_high_po w=2 l=10
X1 zero_n mid_n vss sky130_fd_pr__res_high_po w=2 l=10
X2 zero_p out_p sky130_fd_pr__cap_mim_m3_1 l=15.8 w=15.8
X3 zero_n out_n sky130_fd_pr__cap_mim_m3_1 l=15.8 w=15.8
.ends
* alcentro_cmfb, extracted by Magic
.subckt alcentro_cmfb out_p out_n cm_target cm_control bias_n vdd vss
X0 out_p cm_sense vss sky130_fd_pr__res_high_po_0p35 l=37.5
X1 out_n cm_sense vss sky130_fd_pr__res_high_po_0p35 l=37.5
X2 vss vss vss sky130_fd_pr__res_high_po_0p35 l=37.5
X3 cm_control bias_n vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=1
.ends
* alcentro_stage1, extracted by Magic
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
