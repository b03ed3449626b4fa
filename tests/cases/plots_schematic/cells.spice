* The cells of bench offset
* alcentro_bias
.subckt alcentro_bias ibias bias_p bias_n vdd vss
.ends
* alcentro_stage1
.subckt alcentro_stage1 in_p in_n mid_p mid_n bias_p cm_control vdd vss
xinp mid_p in_p tail tail sky130_fd_pr__pfet_01v8 w=10 l=1 ad=1.8 as=1.8 pd=10.36 ps=10.36
.ends
