two tones at 500 Hz and 4 kHz

.param pd_fall=20u
.include ../spice/kutla_biquad.spice
.include phasegen.inc
.include fixture.inc

* The supply ramps from zero with PD high, so the operating point is the unpowered circuit.
VDDA vdda 0 pwl(0 0 5u {vdd})

* 0.3 Vpp differential each
VSP1 sigp sigp1 sin(0 0.075 500)
VSP2 sigp1 sigcm sin(0 0.075 4k)
VSN1 sign sign1 sin(0 -0.075 500)
VSN2 sign1 sigcm sin(0 -0.075 4k)
VSCM sigcm 0 pwl(0 0 5u {vdd/2})

.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(phi1_in) v(voutp) v(voutn) v(vinp) v(vinn) i(vdda) v(xdut.p1) v(xdut.r)
tran 50n 3.12m 0 200n
let time_s = time
let phi1 = v(xdut.p1)
let rst = v(xdut.r)
let voutp = v(voutp)
let voutn = v(voutn)
let vinp = v(vinp)
let vinn = v(vinn)
let ivdd = i(vdda)
wrdata tones.dat phi1 rst voutp voutn vinp vinn ivdd
.endc
.end
