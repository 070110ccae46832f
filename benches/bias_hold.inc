* BIAS HOLD
* For the OTA decks (ota_gain.sp and the model bench's block deck), which hold the bias cell as
* XBIAS with its lines vbn_tail, vbn_cas, vbp_cas, vbp_load and vicm. The bias cell's DC solution
* is hard for Newton: with the outputs away from VCM the operating point landed with vbn_cas
* 0.22 V or 20 to 40 mV off, states that a transient leaves within 20 us
* (doc/notes/ota_gain_false_op.rst). So the bias cell starts up in a transient first, as on the
* chip, and each of its five output lines is then held at the level it settled to, through
* 1e12 H: a short at DC, 6e12 ohm at 1 Hz, so gain, gm and noise see the bias cell as it is.
* The series resistor is 1e15 ohm during the start-up and 1 ohm after. The current in the holds
* (hold_na in the decks) shows whether the bias cell agrees with its held level in each
* operating point after. Include this file ahead of the deck's own .control block, whose
* analyses then run with the holds in place.
VHBL hbl 0 0
LHBL hbl hbl_l 1e12
RHBL hbl_l vbp_load 1e15
VHBC hbc 0 0
LHBC hbc hbc_l 1e12
RHBC hbc_l vbn_cas 1e15
VHPT hpt 0 0
LHPT hpt hpt_l 1e12
RHPT hpt_l vbn_tail 1e15
VHPC hpc 0 0
LHPC hpc hpc_l 1e12
RHPC hpc_l vbp_cas 1e15
VHIC hic 0 0
LHIC hic hic_l 1e12
RHIC hic_l vicm 1e15

.control
set numdgt = 12
* BIAS START-UP
* 300 us from the supplies on, against 20 to 35 us for the bias cell to start (bias_start). The
* lines must not move by more than 20 uV over the last 50 us, or the run ends with an error.
tran 0.5u 300u
let last = length(time) - 1
meas tran cas_250 find v(vbn_cas) at=250u
meas tran load_250 find v(vbp_load) at=250u
let drift_cas = abs(v(vbn_cas)[last] - cas_250)
let drift_load = abs(v(vbp_load)[last] - load_250)
if (drift_cas > 20e-6) | (drift_load > 20e-6)
  echo "error: bias lines still moving at 300 us: vbn_cas $&drift_cas V, vbp_load $&drift_load V over the last 50 us"
  quit 1
end
let hold = v(vbp_load)[last]
alter vhbl dc = $&hold
let hold = v(vbn_cas)[last]
alter vhbc dc = $&hold
let hold = v(vbn_tail)[last]
alter vhpt dc = $&hold
let hold = v(vbp_cas)[last]
alter vhpc dc = $&hold
let hold = v(vicm)[last]
alter vhic dc = $&hold
alter rhbl r = 1
alter rhbc r = 1
alter rhpt r = 1
alter rhpc r = 1
alter rhic r = 1
* the deck's own vectors go into the constant plot, which every later analysis sees
setplot const
.endc
