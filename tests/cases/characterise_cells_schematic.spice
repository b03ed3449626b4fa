* The cells of bench noise
* alcentro_feedback
.subckt alcentro_feedback sig_p sig_n in_p in_n out_p out_n vss
* r_in
xinp sig_p in_p vss sky130_fd_pr__res_high_po w=2 l=60
xinn sig_n in_n vss sky130_fd_pr__res_high_po w=2 l=60
xfbp1 out_n in_p vss sky130_fd_pr__res_high_po w=2 l=240
xfbn1 out_p in_n vss sky130_fd_pr__res_high_po w=2 l=240
xshp in_p vss vss sky130_fd_pr__res_high_po w=2 l=52
xshn in_n vss vss sky130_fd_pr__res_high_po w=2 l=52
.ends alcentro_feedback
* alcentro_miller
.subckt alcentro_miller mid_p mid_n out_p out_n vss
xrzp mid_p zero_p vss sky130_fd_pr__res_high_po w=2 l=10
xrzn mid_n zero_n vss sky130_fd_pr__res_high_po w=2 l=10
xccp zero_p out_p sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xccn zero_n out_n sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
.ends alcentro_miller
* alcentro_cmfb
.subckt alcentro_cmfb out_p out_n cm_target cm_control bias_n vdd vss
xsensep out_p cm_sense vss sky130_fd_pr__res_high_po_0p35 l=37.5
xsensen out_n cm_sense vss sky130_fd_pr__res_high_po_0p35 l=37.5
xsink cm_control bias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.5 as=0.5 pd=3 ps=3
.ends alcentro_cmfb
* alcentro_stage1
.subckt alcentro_stage1 in_p in_n mid_p mid_n bias_p cm_control vdd vss
xtail1 tail bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=25.38 l=2 nf=2 ad=3.6801 as=7.3602 pd=25.96 ps=51.92
xpaira1 mid_p in_p tail tail sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpairb1 mid_n in_n tail tail sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xloada1 mid_p cm_control vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends alcentro_stage1
