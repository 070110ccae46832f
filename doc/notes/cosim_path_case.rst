Phase generator not found from a mixed-case folder
==================================================

A CI run from a folder made by mktemp (a name with capitals) failed the loops
and noise benches with 'no falling edge of the phase in the reference
transient'. ngspice lowercases the whole netlist, the sim_args of d_cosim
included, so the absolute path of the built phase generator no longer
existed. ngspice only warned 'Unable to open input file' and ran on with no
phases at all. The plain decks were not hit, because signoff links the file
into their run folder under a lowercase name.

Fix: the loops and noise benches link the built phase generator into their
own run folder and name it relatively, and a log line that reports an input
file it could not open now fails the run.
