full-scale step, -0.3 V to +0.3 V differential

.param pd_fall=2u
.param t_step=292.3u
.include ../spice/kutla_biquad.spice
.include phasegen.inc
.include fixture.inc

VDDA vdda 0 {vdd}

* The step lands in PHI1, while C1 holds its sample, so its edge is
* no part of any measured settling.
VSP sigp 0 pwl(0 {vdd/2-0.15} {t_step} {vdd/2-0.15} {t_step+100n} {vdd/2+0.15})
VSN sign 0 pwl(0 {vdd/2+0.15} {t_step} {vdd/2+0.15} {t_step+100n} {vdd/2-0.15})

* 0.1% of the smallest measured step is 40 uV, so reltol is 1e-5.
.option method=gear reltol=1e-5 vntol=1e-7
.control
set wr_singlescale
set wr_vecnames
save v(xdut.p1) v(xdut.p1e) v(xdut.p2) v(xdut.p2e) v(xdut.r) v(xdut.v1p) v(xdut.v1n) v(voutp) v(voutn) v(vinp) v(vinn)
tran 20n 0.95m 0 100n
let phi1 = v(xdut.p1)
let phi1e = v(xdut.p1e)
let phi2 = v(xdut.p2)
let phi2e = v(xdut.p2e)
let rst = v(xdut.r)
let v1p = v(xdut.v1p)
let v1n = v(xdut.v1n)
let voutp = v(voutp)
let voutn = v(voutn)
let vinp = v(vinp)
let vinn = v(vinn)
wrdata step.dat phi1 phi1e phi2 phi2e rst v1p v1n voutp voutn vinp vinn
.endc
.end
