Start-up bench on the extracted int1
====================================

The extracted int1 is flat with renumbered devices, so the start-up bench
became a command bench (benches/startup.py) that finds the tail fingers of
each OTA by their nets (every sg13_lv_pmos gated by vbp_tail) and sums their
currents. It failed three times at the fast corner before it ran, about 265
CPU seconds each:

#. ``let tail2 = -@n...[ids]`` is refused by ngspice: a leading unary minus
   on an @ vector is no valid expression. The sum now starts from 0.
#. The probe paths joined the instance names with dots, but the bench writes
   both integrators flattened, with the inner names joined by '_'
   (xota_xmt). The paths now use the flattened names.
#. The tails were signed by which channel terminal sits on VDDA. Half of
   int1's ten extracted fingers are drawn the other way round, and the sum
   came to zero. The kit's PSP model gives ids the same sign in either
   orientation (a two-device deck at typical, one each way, gave 0.789 uA
   each), so the fingers now add as they are.
