alcentro model distortion record
.include setup.spice
.include ota.spice
.include ../../design/alcentro.spice
.include ../surroundings.spice
.include stimulus.spice
.options reltol=1e-6 abstol=1e-13 vntol=1e-9

xdut sig_p sig_n out_p out_n cm_target ibias vdd 0 alcentro
vsrc_p src_p 0 sin(0.4 {amplitude} {frequency})
vsrc_n src_n 0 sin(0.4 {-amplitude} {frequency})
.csparam frequency = {frequency}
.csparam points_per_period = {points_per_period}
.csparam settle_periods = {settle_periods}
.csparam record_periods = {record_periods}

.control
set wr_singlescale
set wr_vecnames
let period = 1 / frequency
let stop = (settle_periods + record_periods) * period
let start = settle_periods * period - period / 8
let limit = period / points_per_period / 16
tran $&limit $&stop $&start $&limit
let vdiff = v(out_p) - v(out_n)
wrdata distortion.dat vdiff
.endc
.end
