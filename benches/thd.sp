full-scale tone, 0.6 Vpp differential at 500 Hz

.param pd_fall=2u
.include ../spice/kutla_biquad.spice
.include phasegen.inc
.include fixture.inc

VDDA vdda 0 {vdd}

VSP sigp 0 sin({vdd/2} 0.15 500)
VSN sign 0 sin({vdd/2} -0.15 500)

.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(xdut.p1) v(voutp) v(voutn)
tran 50n 4.1m 0 200n
let phi1 = v(xdut.p1)
let voutp = v(voutp)
let voutn = v(voutn)
wrdata thd.dat phi1 voutp voutn
.endc
.end
