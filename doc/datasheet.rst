kutla-biquad datasheet
======================

kutla-biquad is a fully differential switched-capacitor second-order
Butterworth low-pass with its -3 dB corner at 1.00 kHz, clocked at 1.024 MHz
and sampling at 32 kS/s. It sits ahead of the 10-bit ADC of the acoustic
channel of a wearable sensor chip, drives the ADC's sampler and draws about
4.5 uW from 1.2 V (4.472 uW at typ with int1 extracted, in the run of
the performance table). It is built in IHP SG13G2 with sg13_lv MOS devices and
cap_cmim capacitors, with no trim.

The filter is a two-integrator loop. Each integrator uses a telescopic-cascode
OTA with an NMOS input pair in weak inversion and PMOS loads at large
overdrive, whose noise factor n_f is 1.5 or less, with switched-capacitor
common-mode feedback, CMOS transmission-gate
switches with bottom-plate sampling, and cap_cmim unit arrays of 200 fF. The
first integrator (int1) is drawn and extracted. A synchronous phase generator
(rtl/phasegen.sv) divides CLK by 32 and makes the two phases, their early
copies, the reset and the ADC's sampling strobe.

::

                 +--------------------------- kutla_biquad ---------------------------+
   VINP/VINN --->|--[C1]--> INT1 (OTA1, CMFB, CA) --V1--[C2]--> INT2 (OTA2, CMFB, CB, CO) --+--> VOUTP/VOUTN
   10 kOhm       |    ^                   ^                      |                    |     2 pF each
                 |    +------- [C4] ------+---------- [C6] ------+--------------------+
                 |  bias: IBIAS -> replicas of the OTA stack -> OTA bias lines, VICM  |
                 |  clkdrv: inverter drivers of every switch phase                     |
                 +----------------------------------^-----------------------------------+
   CLK, PD ---> phasegen (divide by 32) ------------+
                    |
                    +--------------------------------------------------------------------------> SAMPLE

Pins
----

===============  =========  =====================================================
Pin              Direction  Function
===============  =========  =====================================================
VINP, VINN       in         differential input, 0.6 Vpp full scale around VCM
VOUTP, VOUTN     out        differential output around VCM, 2 pF per side
VCM              in         VDDA/2, bottom-plate reference and output common mode
IBIAS            in         100 nA from VDDA, held at VDDA while PD is high
CLK              in         1.024 MHz, logic level (phase generator)
PD               in         power-down, active high, the only reset
SAMPLE           out        ADC sampling strobe, logic level (phase generator)
VDDA, VSSA       supply     1.08 V to 1.32 V
VDDD, VSSD       supply     logic supply of the phase generator, equal to VDDA
===============  =========  =====================================================

Operation
---------

The phase generator counts CLK modulo 32, so one period is 31.25 us.

=========  ==================  =========================================
Signal     High during counts  Use
=========  ==================  =========================================
PHI1       0 to 13             INT1 integrates, C2 and C6 sample
PHI1E      0 to 12             early copy, opens the top plates first
PHI2       16 to 29            INT2 integrates, C1 and C4 sample
PHI2E      16 to 28            early copy
RST        see below           holds both integrators at zero
SAMPLE     2 to 11             ADC tracks VOUT, low while RST is high
=========  ==================  =========================================

Counts 14, 15, 30 and 31 are the non-overlap gaps. VOUT settles in PHI2 and
INT2 holds it through PHI1. The ADC tracks VOUT while SAMPLE is high
and takes it at SAMPLE's fall. SAMPLE rises on the CLK edge that starts
count 2, two clocks after PHI1 rises, so the kicks of PHI1's rise come
before the track. It falls on the edge that starts count 12, which moves no
switch, one clock before PHI1E and two clocks (1.95 us) before PHI1, so no
switch edge reaches VOUT while the ADC takes it. The testbench holds SAMPLE
to three rules:

- it changes only on CLK edges that move none of PHI1, PHI1E, PHI2 and PHI2E;
- each fall comes at least one clock before the next fall of PHI1;
- it is high only while PHI1 and PHI1E are high and RST is low.

PD is the only reset of the phase generator, and it acts without a clock.
PD must be high while the supply comes up, so that the logic starts from a
known state. While PD is high the bias is off, every phase and SAMPLE are
low and RST is high. After PD falls, its release passes two flip-flops, PHI1
first rises on the third CLK edge, and RST falls in the gap before the third
PHI1, so SAMPLE first rises in the third PHI1. The filter is within its
start-up limit (every OTA current within 5 % and every common mode within
10 mV) in under 100 us, 31.8 us at worst with int1 extracted in the
run of the performance table.

In power-down the IBIAS pin is held at VDDA and the switch between the pin
and the bias cell is open. The reference must source the pin from VDDA (a
PMOS output), so that it has no headroom left and delivers nothing. A
reference fed from a higher supply would pass its current into VDDA. The
OTA tail and NMOS cascode lines and VICM are parked at VSSA and the PMOS
load and cascode lines at VDDA, and each bias branch that would then hold
the whole supply across a tail unit has a switch in series that opens. With
every phase low and RST high, the RST switches hold the OTA inputs at VICM
and the integrator outputs at VCM, and every other switch is open. VCM may
stay driven. What the filter then draws from VDDA is leakage:

======  ========  ==================  ===============
Corner  VDDA      Current from VDDA   IBIAS pin
======  ========  ==================  ===============
typ     1.20 V    3.56 nA             1.20 V
slow    1.08 V    1.49 nA             1.08 V
fast    1.32 V    29.1 nA             1.32 V
======  ========  ==================  ===============

The figures come from the pd_current bench (`signoff sim` at the three
corners on commit febf752), with int1 extracted and the rest on the
schematic. It ramps the supply from zero with PD high and CLK running and
averages the supply current over the last 10 us of a 40 us transient. The
project's row holds the fast corner to 40 nA.

The VCM pin is not idle in power-down. The RST switches tie the integrator
outputs to it, and the OTAs' NMOS stacks below them (cascode, input pair and
tail, all with their gates at VSSA) leak through the kit's low NMOS threshold,
about 0.14 V at ff and 70 C: the same runs draw 384 nA from VCM at fast,
22.6 nA at typ and 0.35 nA at slow. A VCM source must supply it, and no row
holds it yet.

Operating conditions
--------------------

==========  ========  ========  ========  =====  ===========
Corner      Process   VDDA      Temp      MIM    Resistors
==========  ========  ========  ========  =====  ===========
typ         tt        1.20 V    27 C      typ    typ
slow        ss        1.08 V    0 C       wcs    wcs
fast        ff        1.32 V    70 C      bcs    bcs
==========  ========  ========  ========  =====  ===========

The noise rows run at 70 C at each corner, and the mismatch row runs 8
fixed-seed samples of the step at typ.

Performance
-----------

Every row of the specification and of the project's own budgets is in the
table below, at the corners where it is judged. The source column says what
was simulated:

- extracted: the whole filter, with int1 extracted from the drawn layout
  (capacitance only), int2, the bias cell and the clock drivers on the
  schematic, and the phase generator in co-simulation (d_cosim, Icarus);
- extracted, estimate: the output noise, an estimate from .noise of the
  frozen circuit plus the sampled kT/C of each branch, because ngspice has no
  periodic noise analysis;
- schematic: a block bench on the schematic of that block;
- model: the real-number SystemVerilog model, with its parameters measured at
  the same corner by its own bench;
- RTL and routed netlist: the phase generator in Icarus, and after the stock
  OpenROAD flow.

.. include:: performance.rst

Curves
------

.. image:: response.png
   :alt: magnitude response fitted to the transistor steps, over the designed response

The magnitude response of the second-order model fitted to the transistor
step at each corner, over the designed response of the unit counts.

.. image:: step_slow.png
   :alt: both integrators' outputs after the full-scale input step, slow corner

Both integrators after the full-scale input step at the slow corner. V1
settles in PHI1 and VOUT in PHI2.

.. image:: spectrum.png
   :alt: spectrum of the model's long record

The spectrum of the model's long record at typ. Its THD counts the noise in
the 30 harmonic bins, so it cannot read below about 24 dB under the SNR. The
model bench therefore runs the same record once more with its noise sources
off, and the THD of that record (in the model table) is the distortion of
the finite gain and the settling alone.

.. image:: noise.png
   :alt: output noise estimate by term

The output noise estimate by term at 70 C. The branch terms are the sampled
(1 + 4 n_f/3) kT/C of each switched capacitor, the wideband term is the noise
that the ADC folds from VOUT while it samples, and the in-band terms are each
OTA's own noise from 1 Hz to 16 kHz.

.. image:: int1.png
   :alt: the drawn first integrator

The drawn int1: the OTA and CMFB rows, the switches, and the common-centroid
array of C1, C4 and CA with its dummy ring. Its area is in the title, from
the same run.

Model
-----

model/kutla_biquad.sv holds one charge-transfer integrator for each stage.
In its phase each branch's charge moves onto the integrating capacitor with
the OTA's finite gain, which falls towards the ends of the swing, and the
output settles with one pole of tau = C_L,eff/(beta gm) after slewing at the
tail current where the step needs it. Each branch samples (1 + 4 n_f/3) kT/C
per side, each OTA adds its white and 1/f input noise, and the ADC takes
OTA2's wideband noise with VOUT, all from generators with a fixed seed. The
common-mode feedback is not modelled. The model bench measures every
parameter at its own corner (the OTA blocks on the schematic, every capacitor
and the wiring of the extracted int1 from the netlist), runs the model's step
and long record, and runs a transistor step of the whole filter at reltol
1e-4 for the agreement row.

Planted faults
--------------

Each is a patch in tests/faults/ that signoff applies to a copy of the
project, and each must fail its row. All four were caught in the run of the
performance table.

=====================  ==============================================  ====================================
Fault                  Slip                                            Caught by
=====================  ==============================================  ====================================
ota2_cascode_bias      one PMOS cascode of OTA2 gated by vbn_cas       ota_margin, -178.0 mV at fast
int1_open              a missing via on vbp_load in the drawn int1     lvs of int1, vbp_load split
int2_c2_short          C2 typed out with 19 units instead of 21        model_f3db, 902.0 Hz at fast
phasegen_early_phase   PHI1E decoded from the same counts as PHI1      logic_bench, 42 failures
=====================  ==============================================  ====================================

Not run, and rows not met
-------------------------

- The noise stretch goal of 70 uVrms is missed at every corner, with
  73.1 uVrms at slow the best and 80.8 uVrms at fast the worst
  (estimate at 70 C, int1 extracted, in the run of the performance table).
  One attempt is recorded, the NMOS-input OTAs (doc/notes/noise_stretch.rst).
- The plan's 40 mV per end of the OTA stack, summed over that end's devices
  at full-scale swing, is not met at 1.08 V and 35 to 70 C, where the supply
  does not leave it (make headroom on commit febf752, schematic,
  doc/notes/headroom_hot.rst). Every device stays in saturation at every one
  of 27 points of process, supply and temperature, with 0.53 mV at the
  least. It is the project's budget and no row of the specification.
- Under mismatch the steady output common mode strays up to 27.8 mV from
  VCM (8 fixed-seed samples of the start-up bench at typ and at fast, int1
  extracted, make startup_mismatch on commit febf752,
  doc/notes/startup_mismatch.rst), and
  9 of the 16 samples miss the start-up bench's criteria; no row holds the
  common mode under mismatch.
- In power-down the VCM pin supplies up to 384 nA at fast (see Power-down),
  and no row holds it.
- The noise estimate leaves out the wideband noise on V1 and VOUT that C2,
  C6 and C4 sample, and sums the correlated parts of one OTA's noise in
  power, so it is not yet a bound (design review RD-4, open).
- The model's THD without noise (-104.5 to -101.4 dB, model) sits 10 to
  17 dB below the transistors' (-84.8 to -93.4 dB, int1 extracted),
  both in the run of the performance table, with no mechanism named, so its
  long-record THD is not the filter's; take THD from the transistor rows
  (design review RC-4, open).
- Noise is never simulated on the switched circuit. The estimate leaves out
  noise below 1 Hz, the driver ahead of the filter, and the part below fs/2
  of the switches, CMFB and bias lines in the frozen circuit.
- The crossings of process, supply and temperature beyond the three corners
  run outside CI (make crossings, doc/notes/crossings.rst).
- Only int1 is drawn. int2, the bias cell, the clock drivers and the routed
  phase generator are not placed in a top-level layout.
