* alcentro_cmfb, extracted by Magic
.subckt alcentro_mux ch0_p ch0_n zero_ref on0 on8 sig_p sig_n vdd vss
.ends alcentro_mux
