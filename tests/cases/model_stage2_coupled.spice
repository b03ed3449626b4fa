* a linear second stage whose sides couple: 2 fF between the mids, 3 fF between the outs, 0.5 fF across
.subckt alcentro_stage2 mid_p mid_n out_p out_n bias_p vdd vss
gdrive_p out_p vss mid_p vss 2m
gdrive_n out_n vss mid_n vss 2m
rload_p vdd out_p 20k
rload_n vdd out_n 20k
cgs_p mid_p vss 90f
cgs_n mid_n vss 90f
cgd_p mid_p out_p 8f
cgd_n mid_n out_n 8f
cout_p out_p vss 40f
cout_n out_n vss 40f
cmid mid_p mid_n 2f
cout out_p out_n 3f
ccross_p mid_p out_n 0.5f
ccross_n mid_n out_p 0.5f
.ends alcentro_stage2
