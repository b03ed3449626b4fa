* alcentro_stage1, extracted by Magic
.subckt alcentro_stage1 in_p in_n mid_p mid_n bias_p cm_control vdd vss
.ends alcentro_stage1
.subckt alcentro_mux ch0_p ch0_n zero_ref on0 on8 sig_p sig_n vdd vss
.ends alcentro_mux
