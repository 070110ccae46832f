Step fit biased by the samples during RST
=========================================

The first step run at the typical corner printed f3db 1032.7 Hz, DC gain
-0.39 dB and Q 0.760, while the two-tone run of the same circuit gave 23.41 dB
of stopband attenuation, as designed. The fit had taken every ADC sample of
the record, and the first ones fall inside RST, where the integrators are held
and follow no difference equation at all.

Fix: the step record carries RST, and the fit starts one period after RST
falls. The same run then gives 999.6 Hz, -0.004 dB and Q 0.706. A test holds
the output off its value during RST and checks that the fitted corner does not
move.
