alcentro closed-loop bandwidth and output common mode
.include benches/fixture.spice

vsrc_p src_p 0 dc 0.4 ac 0.5
vsrc_n src_n 0 dc 0.4 ac 0.5 180

.control
op
let out_p = v(out_p)
let out_n = v(out_n)
set wr_singlescale
set wr_vecnames
wrdata op.dat out_p out_n
echo "opcheck: devices"
show m : vds vgs vdsat
echo "opcheck: end"
let cm_error_mv = abs((v(out_p) + v(out_n)) / 2 - v(cm_target)) * 1e3
echo "cm_error_mv = $&cm_error_mv"

ac dec 40 10k 1g
wrdata closed_loop.dat v(out_p)-v(out_n)
let gain = mag(v(out_p) - v(out_n))
meas ac gain_low find gain at=10k
let gain_3db = gain_low / sqrt(2)
meas ac bw when gain=$&gain_3db fall=1
let bw_mhz = bw / 1e6
echo "bw_mhz = $&bw_mhz"
.endc
.end
