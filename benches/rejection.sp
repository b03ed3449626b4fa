alcentro supply and common-mode rejection
.include benches/fixture.spice

vsrc_p src_p 0 dc 0.4 ac 0.5
vsrc_n src_n 0 dc 0.4 ac 0.5 180

.control
save v(out_p) v(out_n)
op
let out_p = v(out_p)
let out_n = v(out_n)
set wr_singlescale
set wr_vecnames
wrdata op.dat out_p out_n
echo "opcheck: devices"
show m : vds vgs vdsat
echo "opcheck: end"

* differential input, then 1 V on vdd, then 1 V common mode on both sources
ac dec 10 1 1meg
wrdata differential.dat v(out_p) v(out_n)

alter @vsrc_p[acmag] = 0
alter @vsrc_n[acmag] = 0
alter @vdd[acmag] = 1
ac dec 10 1 1meg
wrdata supply.dat v(out_p) v(out_n)

alter @vdd[acmag] = 0
alter @vsrc_p[acmag] = 1
alter @vsrc_n[acmag] = 1
alter @vsrc_n[acphase] = 0
ac dec 10 1 1meg
wrdata common.dat v(out_p) v(out_n)
.endc
.end
