Settling read past the sampling instant
=======================================

The first step run reported 12.7 us of settling for INT1, although V1 was
within 0.1 % of its final value 5.3 us into the phase. At 12.7 us PHI1E
falls, C2 opens its top plate and the charge injection kicks V1 by more than
0.1 % for a few nanoseconds. By then C2 has taken its sample, so the kick is
no part of the step that INT2 receives.

Fix: a phase ends, for settling, at the falling edge of its early phase
(PHI1E for INT1, PHI2E for INT2), and the final value is read 10 ns before it.
A test adds a kick after the early edge and checks that it is ignored.

The value read 10 ns before the early edge is itself short of the settled
value by exp(-T/tau) of the step, which reported 9.80 us for a true 10.02 us
at a time constant of 1.45 us. The settled value is now extrapolated from
three points 1 us apart at the end of the phase, and a phase that would
still move more than half the 0.1 % band after its end fails the
measurement instead of giving a figure.
