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

* chgtol is the charge of the largest capacitors, so the time step follows them and not the fF
* charges of the switch gates; the charge each phase leaves does not depend on the step.
.option method=gear reltol=1e-4 chgtol=1e-12
.control
set wr_singlescale
set wr_vecnames
save v(sample_in) v(xdut.r) v(adcp) v(adcn) v(vinp) v(vinn) i(vdda)
tran 50n 3.12m 0 200n
rusage all
let sample = v(sample_in)
let rst = v(xdut.r)
let adcp = v(adcp)
let adcn = v(adcn)
let vinp = v(vinp)
let vinn = v(vinn)
let ivdd = i(vdda)
wrdata tones.dat sample rst adcp adcn vinp vinn ivdd
.endc
.end
