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

* chgtol is the charge of the largest capacitors, so the time step follows them and not the fF
* charges of the switch gates; the charge each phase leaves does not depend on the step.
.option method=gear reltol=1e-4 chgtol=1e-12
.control
set wr_singlescale
set wr_vecnames
save v(sample_in) v(xdut.r) v(adcp) v(adcn)
tran 50n 4.12m 0 200n
rusage all
let sample = v(sample_in)
let rst = v(xdut.r)
let adcp = v(adcp)
let adcn = v(adcn)
wrdata thd.dat sample rst adcp adcn
.endc
.end
