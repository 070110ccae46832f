Model corner 0.15 % low
=======================

The first model counted, of the extracted int1's wiring, only the capacitance
across each array's own plates (99 fF on CA, 8.6 fF on C1 and C4). Its corner
sat 0.15 % under the transistor step at every corner (model bench, int1
extracted, 2026-12-25):

=======  ===========  ==============  ==========  =======
Corner   model (Hz)   transistors     error       CPU
=======  ===========  ==============  ==========  =======
typ      998.75       1000.26 Hz      0.151 %     217 s
slow     999.02       1000.20 Hz      0.118 %     211 s
fast     998.45       1000.04 Hz      0.160 %     214 s
=======  ===========  ==============  ==========  =======

Fitting the loop coefficients to both step records put INT1's a1 and a4
0.14 % higher in the transistors, while INT2's a2 and a6 matched exactly.
The cause is the wiring of the extracted int1 from each branch's top plate
to the other branch's bottom plate (3.9 fF and 3.7 fF). A top plate sits at
VICM while its branch samples and joins the virtual ground in the transfer,
so that wiring samples and transfers charge like the branch itself. Wiring
from the virtual ground to a bottom plate carries no net charge over a
period and only loads the node.

Fix: the model counts top-plate wiring to any switched bottom plate as part
of the branch (kutla.model.circuit). No factor was tuned. The model then
agreed with the transistor step within 0.014 % at typ, 0.007 % at slow and
0.008 % at fast (model bench, 207, 205 and 234 s of CPU).
