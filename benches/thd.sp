full-scale tone, 0.6 Vpp differential at 500 Hz

.param pd_fall=20u
.include ../spice/kutla_biquad.spice
.include phasegen.inc
.include fixture.inc

* The supply ramps from zero with PD high, so the operating point is the unpowered circuit.
VDDA vdda 0 pwl(0 0 5u {vdd})

VSP sigp sigcm sin(0 0.15 500)
VSN sign sigcm sin(0 -0.15 500)
VSCM sigcm 0 pwl(0 0 5u {vdd/2})

.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(xdut.p1) v(xdut.r) v(voutp) v(voutn)
tran 50n 4.12m 0 200n
let phi1 = v(xdut.p1)
let rst = v(xdut.r)
let voutp = v(voutp)
let voutn = v(voutn)
wrdata thd.dat phi1 rst voutp voutn
.endc
.end
