The ADC's strobe and switched sampler
=====================================

The ADC used to be told to sample VOUT at PHI1's fall, the edge that opens
C6's bottom-plate switches and CMFB2's sense switches on VOUT and kicks it by
about 0.26 mV. The benches read VOUT 10 ns ahead of that edge into a fixed
2 pF, which no ADC can do, and the ADC had no pin that said when VOUT was
valid.

The phase generator now has a SAMPLE output, high in counts 2 to 11 once RST
has fallen. The ADC tracks VOUT while it is high and takes VOUT at its fall.
SAMPLE rises two clocks after PHI1, after the kicks of PHI1's rise, and falls
on the edge that starts count 12, which moves no switch, one clock before
PHI1E and two before PHI1. The testbench of the phase generator holds it to
that (phasegen_tb).

The bench load is the ADC's sampler (benches/fixture.inc): 2 pF a side that
tracks VOUT through a switch of 1 kOhm while SAMPLE is high, holds from its
fall, and is reset to VCM in count 0, one clock before the next track. Each
track therefore starts with the whole signal charge to deliver, the worst
kick. Every whole-filter figure is read from the held voltage 20 ns after
SAMPLE's fall, and the reading fails where the held value moves by more than
10 uV within 500 ns (kutla.measure.adc_samples).

The kick and the held value
---------------------------

The kick pulls VOUT about 19.5 % of the way to VCM and peaks 6 ns after
SAMPLE rises. That is 2 pF sharing charge with the 8.4 pF that no switch
separates from VOUT (CO, the CMFB and the wiring); C6 joins through its
switch later. Step records through the sampler, int1 extracted, each
period after the RST fall:

==================  ================================  ===============================
Corner              VOUT back within 10 uV of the     held value against VOUT 10 ns
                    held value after SAMPLE rises     before PHI1E falls, worst
==================  ================================  ===============================
typ                 2.2 to 4.4 us                     0.05 uV
slow (0 C)          4.43 us at worst                  0.03 uV
slow at 70 C        5.41 us at worst                  0.05 uV
==================  ================================  ===============================

The track lasts 9.77 us, so at slow and 70 C the kick has settled to 10 uV
4.4 us before the ADC takes its sample. Runs: `signoff sim` of step at typ
on commit de35f1c (bench clock of 5 ns edges, before the charge tolerance
changed) and at slow on commit bf98ba1, schematic of int2, bias and clkdrv
with int1 extracted.

With the sampler off VOUT in PHI2, INT2 carries 2 pF less while it
integrates. Its settling at slow fell from 7.21 to 6.55 us (0 C) and from
8.72 to 7.89 us (70 C), against the same step bench without the sampler
(78d8b19 with the new bench clock and charge tolerance, cpu_time.rst); against
78d8b19 itself it fell from 7.18 and 8.69 us. INT1's settling did not move
beyond 0.03 us.

The sampler in the frozen benches
---------------------------------

ngspice's voltage-controlled switch conducts in the operating point but is
open in .ac and .noise whatever its control voltage, so a closed track
switch leaves the sampler out of the loop gains and of the hold term. The
frozen decks of loops and noise therefore hold the switch open and, in the
state that holds SAMPLE high, close the track with a noiseless resistor of
the switch's on-resistance. That also keeps the ADC's own switch noise, which
is the ADC's, out of the filter's estimate. The frozen decks also failed at
first because the fixture's reset gates name the dac_bridge model that only
benches/phasegen.inc defines, which the frozen decks do not include; they now
copy that model from it (frozen.fixture_models).
