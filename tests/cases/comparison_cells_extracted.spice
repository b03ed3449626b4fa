* The cells of bench mux
* alcentro_mux, extracted by Magic
.subckt alcentro_mux ch0_p ch0_n zero_ref on0 on8 sig_p sig_n vdd vss
X0 sig_p gate0 ch0_p vss sky130_fd_pr__nfet_01v8 ad=1.35 pd=7.86 as=1.35 ps=7.86 w=7.5 l=0.15
.ends alcentro_mux

* alcentro_stage1
.subckt alcentro_stage1 in_p in_n mid_p mid_n bias_p cm_control vdd vss
m1 tail in_n mid_n tail sky130_fd_pr__pfet_01v8 w=10 l=1 ad=1.8 as=1.8 pd=10.36 ps=10.36
.ends alcentro_stage1
