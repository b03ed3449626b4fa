alcentro model block run: second-stage balance
.include setup.spice

vdd vdd 0 {vdd}
vbias_p bias_p 0 {v_bias_p}
vmid mid 0 0.6
vout_p out_p 0 0.8
vout_n out_n 0 0.8
xstage2 mid mid out_p out_n bias_p vdd 0 alcentro_stage2

.control
dc vmid 0.3 1.2 1m
let sink = -i(vout_p)
set wr_singlescale
set wr_vecnames
wrdata stage2_balance.dat sink
.endc
.end
