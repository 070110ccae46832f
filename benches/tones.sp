two tones at 500 Hz and 4 kHz

.param pd_fall=2u
.include ../spice/kutla_biquad.spice
.include phasegen.inc
.include fixture.inc

VDDA vdda 0 {vdd}

* 0.3 Vpp differential each
VSP1 sigp sigp1 sin(0 0.075 500)
VSP2 sigp1 sigcm sin(0 0.075 4k)
VSN1 sign sign1 sin(0 -0.075 500)
VSN2 sign1 sigcm sin(0 -0.075 4k)
VSCM sigcm 0 {vdd/2}

.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(phi1_in) v(voutp) v(voutn) v(vinp) v(vinn) i(vdda) v(xdut.p1)
tran 50n 3.1m 0 200n
let time_s = time
let phi1 = v(xdut.p1)
let voutp = v(voutp)
let voutn = v(voutn)
let vinp = v(vinp)
let vinn = v(vinn)
let ivdd = i(vdda)
wrdata tones.dat phi1 voutp voutn vinp vinn ivdd
.endc
.end
