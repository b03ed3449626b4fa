alcentro noise, differential output and input-referred
.include benches/fixture.spice

* vsrc_p alone carries the whole differential input, so inoise is referred to src_p - src_n
vsrc_p src_p 0 dc 0.4 ac 1
vsrc_n src_n 0 dc 0.4

.control
op
let out_p = v(out_p)
let out_n = v(out_n)
let rin_ohm = @r.xdut.xfeedback.xinp.rhead[resistance] + @r.xdut.xfeedback.xinp.rbody[resistance]
set wr_singlescale
set wr_vecnames
wrdata op.dat out_p out_n rin_ohm
echo "opcheck: devices"
show m : vds vgs vdsat
echo "opcheck: end"

noise v(out_p, out_n) vsrc_p dec 20 1k 1g 1
setplot noise1
wrdata spectrum.dat onoise_spectrum inoise_spectrum onoise_r.xdut.xfeedback.xinp.rhead onoise_r.xdut.xfeedback.xinp.rbody
setplot noise2
print all > totals.txt
.endc
.end
