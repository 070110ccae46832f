switch time constant of each branch at VCM and VICM
.include ../spice/tgate.spice
.include ../spice/caparray.spice

.param vcm={vdd/2}

* VICM FROM THE BIAS CELL
VBIAS vdda_bias 0 {vdd}
IREF vdda_bias ibias 100n
VPD pd 0 0
VRST rst 0 0
VRSTB rstb 0 {vdd}
XBIAS ibias pd rst rstb vbn_tail vbn_cas vbp_cas vbp_load vicm vdda_bias 0 bias

* ONE SWITCH AT EACH LEVEL
* Each gate passes 1 mV, so its resistance is 1 mV over the current.
VDD vdda 0 {vdd}
VEN en 0 {vdd}
VENB enb 0 0
VA1 a1 0 {vcm-0.15}
VB1 b1 0 {vcm-0.149}
VA2 a2 0 {vcm}
VB2 b2 0 {vcm+0.001}
VA3 a3 0 {vcm+0.15}
VB3 b3 0 {vcm+0.151}
EA4 a4 0 vicm 0 1
EB4 b4 0 vicm 0 1
VB4X b4 b4x 0.001
X1 a1 b1 en enb vdda 0 tgate
X2 a2 b2 en enb vdda 0 tgate
X3 a3 b3 en enb vdda 0 tgate
X4 a4 b4x en enb vdda 0 tgate

* ONE CAPACITOR UNIT
* Its capacitance at the corner comes from the AC current at 1 MHz.
VCU cu 0 dc 0 ac 1
XCU cu 0 cunit

.control
ac lin 1 1meg 1meg
let unit_c = mag(i(vcu)) / (2 * pi * 1e6)
set unit = "$&unit_c"

op
let rlow = 1e-3 / abs(i(vb1))
let rmid = 1e-3 / abs(i(vb2))
let rhigh = 1e-3 / abs(i(vb3))
let rvicm = 1e-3 / abs(i(vb4x))
let rbottom = max(max(rlow, rmid), rhigh)
let rseries = rbottom + rvicm
* branch capacitors in units, C2 the largest
let tau_c1 = rseries * 10 * $unit
let tau_c4 = tau_c1
let tau_c2 = rseries * 21 * $unit
let tau_c6 = rseries * 20 * $unit
let unit_ff = $unit * 1e15
let r_vcm_kohm = rbottom / 1e3
let r_vicm_kohm = rvicm / 1e3
let tau_c1_us = tau_c1 * 1e6
let tau_c2_us = tau_c2 * 1e6
let tau_c6_us = tau_c6 * 1e6
let tau_us = tau_c2_us
let vicm_v = v(vicm)
print unit_ff vicm_v r_vcm_kohm r_vicm_kohm tau_c1_us tau_c2_us tau_c6_us tau_us
.endc
.end
