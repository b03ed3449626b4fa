alcentro noise, differential output and input-referred
.include benches/fixture.spice

* catches silent poly resistors, a total at odds with its spectrum and a breakdown that misses a device
* reads no device name inside a block, so that it runs on the extracted blocks as on their schematics

* vsrc_p alone carries the whole differential input, so inoise is referred to src_p - src_n
vsrc_p src_p 0 dc 0.4 ac 1
vsrc_n src_n 0 dc 0.4

.control
op
let out_p = v(out_p)
let out_n = v(out_n)
* r_in from its drop and the current of the source resistor, the only other device on sig_p
let rin_p_ohm = (v(sig_p) - v(xdut.in_p)) / @rsrc_p[i]
let rin_n_ohm = (v(sig_n) - v(xdut.in_n)) / @rsrc_n[i]
set wr_singlescale
set wr_vecnames
wrdata op.dat out_p out_n rin_p_ohm rin_n_ohm
echo "opcheck: devices"
show m : vds vgs vdsat
echo "opcheck: end"

noise v(out_p, out_n) vsrc_p dec 20 1k 1g 1
setplot noise1
wrdata spectrum.dat onoise_spectrum inoise_spectrum
setplot noise2
print all > totals.txt

* every device's density at 1 khz, where the gain is flat
noise v(out_p, out_n) vsrc_p lin 1 1k 1k 1
print all > density.txt
.endc
.end
