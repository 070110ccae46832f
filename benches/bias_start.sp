Bias start-up from zero current after PD release
.include ../spice/ota.spice
.include ../spice/caparray.spice
* PD falls at 20 us and RST stays high for 62.5 us after it

* SUPPLY, REFERENCE AND CONTROLS
VDD vdda 0 pwl 0 0 10u {vdd}
IREF 0 ibias 100n
RREF ibias 0 1g ; source impedance of the reference
VPDS pds 0 pwl 0 0 10u {vdd} 20u {vdd} 20.02u 0
RPD pds pd 1k
VRSTS rsts 0 pwl 0 0 10u {vdd} 82.5u {vdd} 82.52u 0
RRST rsts rst 1k
VRSTBS rstbs 0 pwl 0 0 82.5u 0 82.52u {vdd}
RRSTB rstbs rstb 1k

* BIAS AND VICM LOAD
XBIAS ibias pd rst rstb vbn_tail vbn_cas vbp_cas vbp_load vicm vdda 0 bias
* RST ties the OTA-input plates of CA and CB, both sides, to VICM and their other plates to
* VCM; the bias cell holds VICM's own decoupling.
XCAP vicm vcm 0 carray_ca
XCAN vicm vcm 0 carray_ca
XCBP vicm vcm 0 carray_cb
XCBN vicm vcm 0 carray_cb

* OTA LOADS
* Both OTAs load the bias lines with their gates. Their inputs sit at VICM and their
* outputs are held at VCM in place of the CMFB, so every device works at its own level.
* They have their own supply, so the supply current below is the bias cell's alone.
VDDO vddo 0 pwl 0 0 10u {vdd}
VCM vcm 0 pwl 0 0 10u {vdd/2}
XOTA1 vicm vicm vcm vcm vbp_load vbn_tail vbn_cas vbp_cas vbp_load vddo 0 ota1
XOTA2 vicm vicm vcm vcm vbp_load vbn_tail vbn_cas vbp_cas vbp_load vddo 0 ota2

* The default charge tolerance of 10 fC is more than any small node of the bias cell holds, so
* the step control did not see them and stalled on the PD edge near 70 C at slow.
.options method=gear reltol=1e-4 chgtol=1e-16
.save v(vbn_tail) v(vbn_cas) v(vbp_cas) v(vbp_load) v(vicm) i(vdd)

.control
tran 20n 250u 0 100n
if time[length(time) - 1] lt 250u
  echo the transient stopped early and no figure is printed
  quit 1
end
linearize v(vbn_tail) v(vbn_cas) v(vbp_cas) v(vbp_load) v(vicm) i(vdd)

* settling, last time each output is outside max(1 %, 5 mV) of its final value
let last = length(time) - 1
let worst = 0
foreach node vbn_tail vbn_cas vbp_cas vbp_load vicm
  let final = v($node)[last]
  let band = 0.005 + (0.01*abs(final) - 0.005)*(0.01*abs(final) gt 0.005)
  let outside = abs(v($node) - final) gt band
  let tout = vecmax(time * outside)
  if tout > worst
    let worst = tout
  end
end
let start_us = (worst - 20u)*1e6
echo "bias_start_us = $&start_us"
let ready_before_rst_us = 62.5 - start_us
echo "ready_before_rst_us = $&ready_before_rst_us"

* level and supply current with RST low, averaged over the last 50 us
let vicm_v = v(vicm)[last]
let window = time ge 200u
let bias_ua = -mean(i(vdd)*window)/mean(window)*1e6
echo "vicm_v = $&vicm_v"
echo "bias_ua = $&bias_ua"
.endc
.end
