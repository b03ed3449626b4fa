alcentro model block run: bias
.include setup.spice

vdd vdd 0 {vdd}
ibias vdd ibias 10u
xbias ibias bias_p bias_n vdd 0 alcentro_bias

.control
op
let supply = -i(vdd)
let v_ibias = v(ibias)
let v_bias_p = v(bias_p)
let v_bias_n = v(bias_n)
set wr_singlescale
set wr_vecnames
wrdata bias.dat v_ibias v_bias_p v_bias_n supply
.endc
.end
