* a miller network whose sides couple: 1 fF between the mids, 2 fF between the outs
.subckt alcentro_miller mid_p mid_n out_p out_n vss
rzp mid_p zero_p 1.8k
rzn mid_n zero_n 1.8k
ccp zero_p out_p 500f
ccn zero_n out_n 500f
cmid_p mid_p vss 3f
cmid_n mid_n vss 3f
cout_p out_p vss 6f
cout_n out_n vss 6f
cmid mid_p mid_n 1f
cout out_p out_n 2f
.ends alcentro_miller
