alcentro open-loop differential gain
* the ota is fed through its own feedback network, which sets its operating point through 1 GH,
* while the ac stimulus reaches its inputs through 1 F

.include design/alcentro_ota.spice

xota ota_p ota_n out_p out_n cm_target ibias vdd 0 alcentro_ota
xfeedback sig_p sig_n in_p in_n out_p out_n 0 alcentro_feedback

* wire loads of alcentro
cwire_in_p ota_p 0 10f
cwire_in_n ota_n 0 10f

lbreak_p in_p ota_p 1g
lbreak_n in_n ota_n 1g
cinject_p stim_p ota_p 1
cinject_n stim_n ota_n 1
vstim_p stim_p 0 dc 0 ac 0.5
vstim_n stim_n 0 dc 0 ac 0.5 180

.include benches/surroundings.spice
vsrc_p src_p 0 0.4
vsrc_n src_n 0 0.4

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

ac dec 10 1 100meg
let gain = mag(v(out_p) - v(out_n)) / mag(v(ota_p) - v(ota_n))
meas ac gain_low find gain at=1
let gain_db = 20 * log10(gain_low)
echo "gain_db = $&gain_db"
.endc
.end
