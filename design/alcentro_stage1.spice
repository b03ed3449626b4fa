* alcentro_stage1
.subckt alcentro_stage1 in_p in_n mid_p mid_n bias_p cm_control vdd vss

* tail, ten 5 uA units of the bias_p diode
xtail1 tail bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=25.38 l=2 nf=2 ad=3.6801 as=7.3602 pd=25.96 ps=51.92
xtail2 tail bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=25.38 l=2 nf=2 ad=3.6801 as=7.3602 pd=25.96 ps=51.92
xtail3 tail bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=25.38 l=2 nf=2 ad=3.6801 as=7.3602 pd=25.96 ps=51.92
xtail4 tail bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=25.38 l=2 nf=2 ad=3.6801 as=7.3602 pd=25.96 ps=51.92
xtail5 tail bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=25.38 l=2 nf=2 ad=3.6801 as=7.3602 pd=25.96 ps=51.92
xtail6 tail bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=25.38 l=2 nf=2 ad=3.6801 as=7.3602 pd=25.96 ps=51.92
xtail7 tail bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=25.38 l=2 nf=2 ad=3.6801 as=7.3602 pd=25.96 ps=51.92
xtail8 tail bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=25.38 l=2 nf=2 ad=3.6801 as=7.3602 pd=25.96 ps=51.92
xtail9 tail bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=25.38 l=2 nf=2 ad=3.6801 as=7.3602 pd=25.96 ps=51.92
xtail10 tail bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=25.38 l=2 nf=2 ad=3.6801 as=7.3602 pd=25.96 ps=51.92

* input pair, four 40/1 units a side; 160 um2 a side for 1.1 mV offset sigma at ss_cold, n-well on the common source
xpaira1 mid_p in_p tail tail sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpaira2 mid_p in_p tail tail sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpaira3 mid_p in_p tail tail sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpaira4 mid_p in_p tail tail sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpairb1 mid_n in_n tail tail sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpairb2 mid_n in_n tail tail sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpairb3 mid_n in_n tail tail sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpairb4 mid_n in_n tail tail sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* loads, two 3/2 units a side; l=2 for gds and matching, vdsat 0.23 V against a mid level near 0.75 V
xloada1 mid_p cm_control vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xloada2 mid_p cm_control vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xloadb1 mid_n cm_control vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xloadb2 mid_n cm_control vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends alcentro_stage1
