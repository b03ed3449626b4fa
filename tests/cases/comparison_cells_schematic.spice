* The cells of bench front_scan
* alcentro_feedback, extracted by Magic
.subckt alcentro_feedback sig_p sig_n in_p in_n out_p out_n vss
X0 in_p sig_p vss sky130_fd_pr__res_high_po w=0.69 l=4.2
.ends alcentro_feedback

* alcentro_mux
.subckt alcentro_mux ch0_p ch0_n zero_ref on0 on8 sig_p sig_n vdd vss
mleg0_p sig_p gate0 ch0_p vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=1.35 as=1.35 pd=7.86 ps=7.86
.ends alcentro_mux
