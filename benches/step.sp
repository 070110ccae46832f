full-scale step, -0.3 V to +0.3 V differential

.param pd_fall=20u
.param t_step=560.9u
.include ../spice/kutla_biquad.spice
.include phasegen.inc
.include fixture.inc

* The supply ramps from zero with PD high, so the operating point is the unpowered circuit.
VDDA vdda 0 pwl(0 0 5u {vdd})
VSUPPLY supply_level 0 {vdd}

* The input sits at -0.3 V for the 16 periods after RST, so each integrator sees at least
* 98 % of its full-scale step. The step lands in PHI1, while C1 holds its sample, so its
* edge is no part of any measured settling.
VSP sigp 0 pwl(0 0 5u {vdd/2-0.15} {t_step} {vdd/2-0.15} {t_step+100n} {vdd/2+0.15})
VSN sign 0 pwl(0 0 5u {vdd/2+0.15} {t_step} {vdd/2+0.15} {t_step+100n} {vdd/2-0.15})

* chgtol is the charge of the largest capacitors, so the time step follows them and not the fF
* charges of the switch gates; the charge each phase leaves does not depend on the step.
.option method=gear reltol=1e-4 chgtol=1e-12
.control
set wr_singlescale
set wr_vecnames

* 0.1 % of the smallest measured step is about 50 uV, so settling needs reltol 1e-5. It is
* judged at the low supply only, and the other corners keep 1e-4 for the corner fit.
let supply = @vsupply[dc]
if supply < 1.1
  option reltol=1e-5 vntol=1e-7
end

save v(sample_in) v(adcp) v(adcn) v(xdut.p1) v(xdut.p1e) v(xdut.p2) v(xdut.p2e) v(xdut.r) v(xdut.v1p) v(xdut.v1n) v(voutp) v(voutn) v(vinp) v(vinn)
tran 20n 1.0m 0 100n
rusage all
let sample = v(sample_in)
let adcp = v(adcp)
let adcn = v(adcn)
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
wrdata step.dat sample adcp adcn phi1 phi1e phi2 phi2e rst v1p v1n voutp voutn vinp vinn
.endc
.end
