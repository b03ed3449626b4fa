alcentro model settling of the 0.4 V differential step
.include setup.spice
.include ota.spice
.include ../../design/alcentro.spice
.include ../surroundings.spice
.options reltol=1e-4 vntol=1e-7 abstol=1e-13

xdut sig_p sig_n out_p out_n cm_target ibias vdd 0 alcentro
vsrc_p src_p 0 pwl(0 0.3 100n 0.3 101n 0.5)
vsrc_n src_n 0 pwl(0 0.5 100n 0.5 101n 0.3)

.control
save v(out_p) v(out_n)
tran 0.1n 800n 0 0.2n
let vdiff = v(out_p) - v(out_n)
let vcm = (v(out_p) + v(out_n)) / 2
set wr_singlescale
set wr_vecnames
wrdata settle.dat vdiff vcm
.endc
.end
