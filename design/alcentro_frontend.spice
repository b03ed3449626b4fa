* alcentro_frontend
.subckt alcentro_frontend ch0_p ch0_n ch1_p ch1_n ch2_p ch2_n ch3_p ch3_n ch4_p ch4_n ch5_p ch5_n ch6_p ch6_n
+ ch7_p ch7_n zero_ref on0 on1 on2 on3 on4 on5 on6 on7 on8 straight crossed out_p out_n cm_target ibias vdd vss

* the mux and the crossing carry the wire loads of their legs up to r_in
xmux ch0_p ch0_n ch1_p ch1_n ch2_p ch2_n ch3_p ch3_n ch4_p ch4_n ch5_p ch5_n ch6_p ch6_n ch7_p ch7_n
+ zero_ref on0 on1 on2 on3 on4 on5 on6 on7 on8 sig_p sig_n vdd vss alcentro_mux
xswap sig_p sig_n amp_p amp_n straight crossed vdd vss alcentro_swap
xamplifier amp_p amp_n out_p out_n cm_target ibias vdd vss alcentro

.ends alcentro_frontend
