alcentro front end, every position read straight and crossed against its own sense point, and zero against sense points at zero differential
.include benches/front_fixture.spice

* a wrong enable, crossed legs or a dead switch in any position moves its output off the corner's
* gain line, and a crossed switch on the wrong leg moves half the pair's difference off its own; zero
* reading other than a sense point at zero differential shows as calibration residual

* one dc sweep of select reads positions 0 to 7 straight (0 to 7) and crossed (8 to 15), then zero
* (16), then channel 0 at zero differential and 0.30 to 0.50 V common mode straight (17 to 21) and
* crossed (22 to 26), so every reading of a run shares one mismatch draw
vselect select 0 0
bon0 on0 0 v = {vdd} * (abs(v(select)) < 0.5 || abs(v(select) - 8) < 0.5 || v(select) > 16.5)
bon1 on1 0 v = {vdd} * (abs(v(select) - 1) < 0.5 || abs(v(select) - 9) < 0.5)
bon2 on2 0 v = {vdd} * (abs(v(select) - 2) < 0.5 || abs(v(select) - 10) < 0.5)
bon3 on3 0 v = {vdd} * (abs(v(select) - 3) < 0.5 || abs(v(select) - 11) < 0.5)
bon4 on4 0 v = {vdd} * (abs(v(select) - 4) < 0.5 || abs(v(select) - 12) < 0.5)
bon5 on5 0 v = {vdd} * (abs(v(select) - 5) < 0.5 || abs(v(select) - 13) < 0.5)
bon6 on6 0 v = {vdd} * (abs(v(select) - 6) < 0.5 || abs(v(select) - 14) < 0.5)
bon7 on7 0 v = {vdd} * (abs(v(select) - 7) < 0.5 || abs(v(select) - 15) < 0.5)
bon8 on8 0 v = {vdd} * (abs(v(select) - 16) < 0.5)
bstraight straight 0 v = {vdd} * (v(select) < 7.5 || (v(select) > 15.5 && v(select) < 21.5))
bcrossed crossed 0 v = {vdd} * ((v(select) > 7.5 && v(select) < 15.5) || v(select) > 21.5)

* sense points: each sign, full and part scale, common modes 0.35 to 0.45 V
bsrc0_p src0_p 0 v = v(select) > 21.5 ? 0.05 * v(select) - 0.8 : (v(select) > 16.5 ? 0.05 * v(select) - 0.55 : 0.5)
bsrc0_n src0_n 0 v = v(select) > 21.5 ? 0.05 * v(select) - 0.8 : (v(select) > 16.5 ? 0.05 * v(select) - 0.55 : 0.3)
vsrc1_p src1_p 0 0.3
vsrc1_n src1_n 0 0.5
vsrc2_p src2_p 0 0.4
vsrc2_n src2_n 0 0.3
vsrc3_p src3_p 0 0.4
vsrc3_n src3_n 0 0.5
vsrc4_p src4_p 0 0.475
vsrc4_n src4_n 0 0.425
vsrc5_p src5_p 0 0.305
vsrc5_n src5_n 0 0.455
vsrc6_p src6_p 0 0.495
vsrc6_n src6_n 0 0.345
vsrc7_p src7_p 0 0.325
vsrc7_n src7_n 0 0.375

* adc sampling capacitors
xload_p out_p 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xload_n out_n 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* a position's error limit is 0.1% of full scale, so the operating points are solved far finer
.options reltol=1e-5 vntol=1e-9

.control
set wr_singlescale
set wr_vecnames
dc vselect 0 26 1
let output = v(out_p) - v(out_n)
let common = (v(out_p) + v(out_n)) / 2
let sense0 = v(src0_p) - v(src0_n)
let sense1 = v(src1_p) - v(src1_n)
let sense2 = v(src2_p) - v(src2_n)
let sense3 = v(src3_p) - v(src3_n)
let sense4 = v(src4_p) - v(src4_n)
let sense5 = v(src5_p) - v(src5_n)
let sense6 = v(src6_p) - v(src6_n)
let sense7 = v(src7_p) - v(src7_n)
let level0 = (v(src0_p) + v(src0_n)) / 2
let level1 = (v(src1_p) + v(src1_n)) / 2
let level2 = (v(src2_p) + v(src2_n)) / 2
let level3 = (v(src3_p) + v(src3_n)) / 2
let level4 = (v(src4_p) + v(src4_n)) / 2
let level5 = (v(src5_p) + v(src5_n)) / 2
let level6 = (v(src6_p) + v(src6_n)) / 2
let level7 = (v(src7_p) + v(src7_n)) / 2
let enable0 = v(on0)
let enable1 = v(on1)
let enable2 = v(on2)
let enable3 = v(on3)
let enable4 = v(on4)
let enable5 = v(on5)
let enable6 = v(on6)
let enable7 = v(on7)
let enable8 = v(on8)
let reference = v(zero_src)
wrdata positions.dat output common sense0 sense1 sense2 sense3 sense4 sense5 sense6 sense7
+ level0 level1 level2 level3 level4 level5 level6 level7
+ enable0 enable1 enable2 enable3 enable4 enable5 enable6 enable7 enable8 straight crossed reference
.endc
.end
