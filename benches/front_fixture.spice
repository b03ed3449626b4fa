* alcentro_frontend in its bench
.include design/alcentro_ota.spice
.include design/alcentro.spice
.include design/alcentro_frontend.spice

xdut ch0_p ch0_n ch1_p ch1_n ch2_p ch2_n ch3_p ch3_n ch4_p ch4_n ch5_p ch5_n ch6_p ch6_n ch7_p ch7_n
+ zero_ref on0 on1 on2 on3 on4 on5 on6 on7 on8 straight crossed out_p out_n cm_target ibias vdd 0 alcentro_frontend

* supply, bias current and target pin
vdd vdd 0 {vdd}
ibias vdd ibias 10u
vtarget target 0 0.8
rtarget target cm_target 1k

* zero reference at the sense points' common mode, behind 100 Ohm like a sense point
vzero zero_src 0 0.4
rzero zero_src zero_ref 100

* sense points behind 100 Ohm a leg; each deck drives src0_p to src7_n, the enables, straight, crossed
* and the output loads
rsrc0_p src0_p ch0_p 100
rsrc0_n src0_n ch0_n 100
rsrc1_p src1_p ch1_p 100
rsrc1_n src1_n ch1_n 100
rsrc2_p src2_p ch2_p 100
rsrc2_n src2_n ch2_n 100
rsrc3_p src3_p ch3_p 100
rsrc3_n src3_n ch3_n 100
rsrc4_p src4_p ch4_p 100
rsrc4_n src4_n ch4_n 100
rsrc5_p src5_p ch5_p 100
rsrc5_n src5_n ch5_n 100
rsrc6_p src6_p ch6_p 100
rsrc6_n src6_n ch6_n 100
rsrc7_p src7_p ch7_p 100
rsrc7_n src7_n ch7_n 100
