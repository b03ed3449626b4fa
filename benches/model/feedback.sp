alcentro model block run: feedback network
.include setup.spice

vsrc_p src_p 0 0.4
vsrc_n src_n 0 0.4
rsrc_p src_p sig_p 100
rsrc_n src_n sig_n 100
vout_p out_p 0 0.8
vout_n out_n 0 0.8
xfeedback sig_p sig_n in_p in_n out_p out_n 0 alcentro_feedback

.control
op
let v_in_cm = (v(in_p) + v(in_n)) / 2
set wr_singlescale
set wr_vecnames
wrdata feedback.dat v_in_cm
.endc
.end
