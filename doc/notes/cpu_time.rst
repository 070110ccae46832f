CPU time
========

The whole filter needs about 260 CPU seconds per simulated millisecond at
reltol 1e-4 and about 370 at 1e-5, five to seven times the 50 s/ms that the
verification was first sized for. Most of the time goes into the PSP model of about 270 MOS
devices (1 ms of load time per Newton iteration), and each CLK edge still
costs tens of timepoints, because the bridge into the co-simulated phase
generator breaks the time step at every edge.

Runs while designing, each `signoff sim` of one bench at one corner on the
schematic, CPU time from `time` (user plus system). Several ran side by side
on 8 cores, so the times are a little high.

==============  ========  =============  ===========  ===========
Bench           Corner    Simulated      CPU          per ms
==============  ========  =============  ===========  ===========
tones           typ       3.1 ms         822 s        265 s
thd             typ       4.1 ms         1,066 s      260 s
step            slow      0.95 ms        357 s        375 s
startup         typ       2 x 0.16 ms    116 s        360 s
loops           typ       0.16 ms + AC   70 s
noise           typ       0.16 ms + AC   46 s
tgate_rc        each      operating pt.  under 3 s
ota_gain        each      AC and noise   under 4 s
bias_start      each      0.25 ms        under 3 s
clkdrv_edges    each      0.165 ms       about 19 s
==============  ========  =============  ===========  ===========

Shortened to keep the signoff run near 40 minutes on 8 cores:

- tones runs 3.1 ms (first sized at 4.5 ms): 1 ms of settling after RST, then the last
  64 ADC samples, which hold one cycle of 500 Hz and eight of 4 kHz.
- thd runs 4.1 ms (first sized at 6 ms) and takes one cycle of 500 Hz (64 samples)
  after 2 ms of settling.
- step runs 0.95 ms (first sized at 3.5 ms): the step comes 0.29 ms after PD falls and
  the fit takes the 20 periods after it. The fit leaves out the samples up to
  one period after RST.
- The CLK pad capacitance is that of one logic input (see clock_pad.rst).

The mismatch row runs the step bench for 8 samples at the typical corner, so
the step bench is 11 of the signoff run's simulations.

Whole `.ci/run` on a fresh clone with an empty HOME, 8 cores, 2026-12-25:

- first run: 29 min 36 s of wall time and 10,038 CPU seconds, of which the
  spec check of `signoff run` took 1,766 s. Another job shared the machine.
- with the block benches added as rows: 26 min 36 s of wall time and 9,014
  CPU seconds of user time, the spec check 1,584 s.
- final run, from a mktemp folder: 25 min 5 s of wall time and 8,542 CPU
  seconds of user time, the spec check 1,494 s. Every row gave the same
  figures as the runs before.

The longest single simulations are the thd runs (about 18 min each), which
set the tail of the run. The block benches (tgate_rc, ota_gain, bias_start,
clkdrv_edges) add about 30 CPU seconds a corner.

With int1 extracted
-------------------

Wall time of each simulation in the CI run of 55e8830 (2026-12-25), from
the times of its command and log files; each ran on one thread on 8 cores,
with up to 8 side by side, so wall time stands for CPU time here. ngspice
prints no CPU time of its own in these logs.

==============  ========  =============  ===========  ==============
Bench           Corner    Simulated      Wall         per ms
==============  ========  =============  ===========  ==============
step            typ       1.0 ms         221 s        221 s
step            slow      1.0 ms         337 s        337 s (1e-5)
step            fast      1.0 ms         222 s        222 s
tones           typ       3.12 ms        667 s        214 s
tones           slow      3.12 ms        650 s        208 s
thd             typ       4.12 ms        882 s        214 s
thd             fast      4.12 ms        896 s        217 s
==============  ========  =============  ===========  ==============

The command benches print their own CPU time (user plus system of ngspice)
in the same run: startup 186 to 205 s a corner, loops 60 to 70 s, noise
50 s. int1's own settling row took 54 s of its spec check. The extracted
int1 holds 328 devices and 2,308 fF of wiring; the whole filter runs a
little faster per simulated millisecond than on the schematic before
(about 215 s/ms at reltol 1e-4 against 260 s/ms; the step at slow runs
at 1e-5), but the runs differ in more than the
extraction (the retuned counts, the tails and a quieter machine), so this
does not measure the extraction's cost.

Final `.ci/run` of 55e8830 on a clean clone with an empty HOME, 8 cores,
nothing else running: 24 min 55 s of wall time and 8,244 CPU seconds
(8,153 user, 91 system), of which the spec check of the filter took
1,417 s and that of int1 54 s. The make crossings runs are outside CI: the
four block benches take 2 to 22 s a crossing, loops 60 to 127 s.

After a change that only moved code (c059ee4), `.ci/run` ran again on a
clean clone with an empty HOME: 24 min 10 s of wall time and 8,056 CPU
seconds (7,969 user, 87 system), the spec check of the filter 1,368 s. Every
figure of both report.json files equalled those of the run of 55e8830.

With the model and the phase generator's bench and flow
-------------------------------------------------------

`.ci/run` of 424ac6b on a clean clone with an empty HOME, 8 cores, nothing
else running (2026-12-25): 33 min 32 s of wall time and 10,306 CPU seconds
(10,182 user, 124 system), inside the budget of 45 minutes and 13,000 CPU
seconds. The spec check of the filter took 1,447 s and its faults 482 s.

The new benches print their own CPU time (user plus system of their
children) in that run:

- model: 232, 223 and 217 s at typ, slow and fast, nearly all of it the
  transistor step at reltol 1e-4, under the budget of 10 minutes a corner;
- the planted C2 slip reruns the model bench at the three corners (237,
  235 and 237 s), typ and slow side by side and then fast, which is about
  8 minutes of the faults' 482 s of wall time;
- phasegen_flow: 52 s. phasegen_tb prints no CPU time, and took 1.5 s
  under `signoff sim` alone.

The other benches took the same time as in the run of 55e8830 (startup 163
to 180 s, loops 62 to 83 s, noise 57 to 61 s).

`.ci/run` of 71aec0c, which after 424ac6b changes only the docs, the
datasheet script and its test, the pin of pillow in requirements.txt and the
pending list, on a clean clone with an empty HOME: 32 min 45 s of wall time
and 10,142 CPU seconds (10,022 user, 120 system), the spec check of the
filter 1,432 s and its faults 464 s. Every value of spec/values.csv equalled
the run of 424ac6b.

`.ci/run` of b6f8b39, after one include of the phase generator, one step fit
and the noise bench's reader of its sweeps (doc/notes/noise_sweep_first_point.rst),
on a clean clone with an empty HOME: 33 min 49 s of wall time and 9,856 CPU
seconds (9,729 user, 128 system), the spec check of the filter 1,457 s and its
faults 493 s. Only the noise figures moved (77.15, 74.28 and 80.78 uVrms
against 77.11, 74.24 and 80.74); every other value of spec/values.csv
equalled the run of 71aec0c. The benches printed model 263, 257 and 248 s,
startup 192 to 205 s, loops 55 to 72 s, noise 47 to 49 s and phasegen_flow
60 s.

The worst corner inside the range
---------------------------------

Runs while closing the filter at ss, 1.08 V and 70 C, each `signoff sim`
of one bench on one thread unless a line says otherwise, CPU from `time`:

- ota_gain: 6 to 10 s a point; each sweep over the 27 points of ss, tt
  and ff, 1.08, 1.2 and 1.32 V and 0, 35 and 70 C took about 3 minutes of
  wall time at three runs side by side (four sweeps, about 12 CPU minutes
  in all, doc/notes/ota_gain_false_op.rst and headroom_hot.rst). The bias
  start-up transient of the bench costs about 1 s a run.
- make crossings on efbc3f4: 766 s of CPU in all, loops 76 to 82 s a
  crossing (crossings.rst).
- tgate_rc at the two passive crossings, 1.08 and 1.32 V, 0 and 70 C:
  5.3 s for 8 runs.
- Whole-filter runs at slow and 70 C with int1 extracted, before the last
  change of XN1A: step at slow at both temperatures 696 s, thd 901 s,
  startup about 210 s; tones at typ on the schematic 536 to 605 s; noise
  50 to 58 s a corner; model 257 s; pd_current 9 to 10 s; int1's own
  signoff run 77 s; step at typ 196 s; make main 11 min 34 s of wall time
  and 910 CPU seconds with step and tones side by side.

CI runs, 8 cores, clean clone with an empty HOME:

- 1aae137 (XN1A at 24.7 um, the model bench's block deck still without the
  bias hold): 39 min 56 s of wall time and 12,074 CPU seconds (11,986 user,
  88 system); it failed, because the model bench stopped at slow on a false
  operating point (ota_gain_false_op.rst). Every other row gave the figures
  of the run below.
- 22fbadf: 44 min 37 s of wall time and 12,526 CPU seconds (12,432 user,
  94 system), inside the budget of 45 minutes and 13,000 CPU seconds but
  with 23 s of wall time to spare. The spec check of the filter took
  2,012 s (1,457 s in the run of b6f8b39), its faults 566 s and int1's
  spec check 67 s. Wall time of each whole-filter simulation, from its
  command and log files: thd 974 to 1,004 s a corner, tones 742 to 756 s,
  step 245 to 272 s at typ and its samples, 392 s at slow and 381 s at
  slow and 70 C. The command benches printed startup 187 to 224 s, model
  285 to 301 s, loops 72 to 73 s, noise 60 to 64 s and phasegen_flow 58 s.

What the rows at the worst corner cost in that run: thd_hot about 980 s
and settling_hot about 380 s of one core each, the three ota_margin rows
away from the locked corners and pd_current about 10 s each. thd_hot is
now one of the five longest simulations, and with the thd runs of the
locked corners it sets the tail of the spec check; the wall time of the
whole run sits at the edge of its budget, so the next row that adds a
whole-filter run at a fourth point needs time taken elsewhere first.

A clock that keeps the time step
--------------------------------

The CI run of 78d8b19 took 13,721 CPU seconds, about 115 minutes on two
cores. The tones deck cut to 0.5 ms at typ, with int1 extracted, showed
where a whole-filter run spends it (`rusage all`, two decks side by side
on an idle machine, 2026-12-26):

==============================  ==========  ==========  ============  ==========
Deck (0.5 ms of tones, typ)     Accepted    Rejected    Iterations    Analysis
==============================  ==========  ==========  ============  ==========
bench of 78d8b19                30,504      5,346       92,674        132.1 s
bench of this change            8,474       504         30,994        44.3 s
==============================  ==========  ==========  ============  ==========

That is 264 and 89 CPU seconds per simulated millisecond. The same deck
of 78d8b19 took 122 s on the machine of an earlier run, so this machine is
about 8 % slower; the counts do not depend on the machine.

In one phase period of 32 clocks the old bench took 1,901 time points: 44
in each of the 26 clocks where no phase moves and 80 to 133 in the others.
Each corner of the PULSE clock was a breakpoint, after which ngspice
restarts at a tenth of the gap to the next one, and the clock's 5 fF load
then set tiny steps through its truncation error. The steps after each
edge were not set by trtol (7, 20 and 50 gave the same counts) nor by the
iteration limit (itl4 of 4, 30 and 100 the same), but by the charge
tolerance, and by the doubling of the step after each restart.

What each change gave on the 0.5 ms deck, accepted time points and the
points in one phase period:

=============================================================  ==========  ===========
Bench                                                          Accepted    One period
=============================================================  ==========  ===========
78d8b19: PULSE clock, 1 kOhm and 5 fF                          30,504      1,901
XSPICE square clock, 5 ns edges, no load                       15,208      962
the same with chgtol = 1e-12                                   9,641       603
the same with 20 ns edges                                      7,783       487
the same with the ADC's switched sampler (this change)         8,474       534
=============================================================  ==========  ===========

- The XSPICE square places its edges by temporary breakpoints, which cut
  the step to land on the edge and then let it grow again, where a PULSE
  corner restarts it at a tenth. The clock feeds only the input bridge of
  the phase generator, which draws no current, so its 1 kOhm and 5 fF are
  gone.
- chgtol of 1e-12 C is about the charge of the largest capacitors (2 pF
  at 0.5 V). The step then follows those charges and not the fF charges
  of the switch gates. The charge that a phase leaves on a capacitor does
  not depend on the step, so the settled values keep their figures.
- 20 ns clock edges let the step regrow in fewer doublings (10 points in a
  quiet clock against 14). The phase generator takes each edge at its end.
- Tried and not taken: reltol of 1e-3 (10,958 points with the 5 ns square)
  loosens every Newton solution, not only the step, and was too coarse for
  the step and THD benches before (clock_pad.rst); dac_bridge edges of 1 ns
  (more points, and the driver edges would change); a smooth tanh clock
  from a B source (three times the points of the square); the SIN clock
  and the XSPICE d_osc clock of the earlier runs (edges that wander by 30
  to 150 ns, and a time reversal in the Icarus shim).

Each bench before and after, at typ unless named, int1 extracted, from
`signoff sim` with `rusage all` in the decks. "Before" is commit 78d8b19;
"after" is 78d8b19 with the square clock of 20 ns edges and chgtol =
1e-12 and nothing else, so the figures compare like with like. Up to
eleven simulations shared the 8 cores, so the analysis times are high;
the counts are exact.

==================  ===========================  ===========================  =============
Bench               Accepted (rejected)          Iterations                   Analysis
==================  ===========================  ===========================  =============
tones, 3.12 ms      194,485 (33,802) / 48,759    587,729 / 181,956            1,136 / 351 s
                    (2,893)
thd, 4.12 ms        257,833 (44,373) / 64,819    780,555 / 243,846            1,446 / 476 s
                    (4,071)
step, 1.0 ms        68,521 (11,585) / 19,710     199,660 / 67,868             348 / 162 s
                    (1,020)
step, slow, 1e-5    105,572 (13,929) / 24,252    297,385 / 88,447             497 / 136 s
                    (2,499)
==================  ===========================  ===========================  =============

The figures, with the tolerance that each was held to:

=======================  ============  ============  ===========
Figure                   Before        After         Tolerance
=======================  ============  ============  ===========
stopband_db              23.4628       23.4627       0.05 dB
power_uw                 4.2836        4.2831        0.5 %
thd_db                   -93.698       -93.818       0.5 dB
f3db_hz                  999.979       999.999       0.05 %
dc_gain_db               -0.0049       -0.0050       0.005 dB
q                        0.70838       0.70838       0.001
settling, INT1, INT2     6.879, 6.915  6.911, 6.946  0.05 us
f3db_hz, slow            1000.027      1000.061      0.05 %
settling, slow           7.215, 7.181  7.245, 7.208  0.05 us
settling, slow, 70 C     8.604, 8.695  8.635, 8.722  0.05 us
startup_us               47.475        47.392        0.5 us
cm_error_mv              6.484         6.522         0.2 mV
=======================  ============  ============  ===========

The start-up and the frozen reference transients of loops and noise take
the same charge tolerance. The command benches printed their CPU at typ:
startup 303.5 s before and 118.2 s after; with the sampler too, startup
114.9 s, model 152.0 s, loops 41.8 s and noise 31.7 s, against 238 to 247,
300 to 313, 82 to 88 and 63 to 74 s over the corners in the CI run of
78d8b19.

A CI run of these sources, with the ADC's sampler and the changes above
(commit fab4c11 of an earlier try, whose files c3efbca holds unchanged), on
a clean clone with an empty HOME and 8 cores (2026-12-26): 27 min 13 s of
wall time and 7,531 CPU seconds (7,448 user, 83 system), against 48 min
16 s and 13,721 CPU seconds for 78d8b19 and the budget of 35 minutes and
9,000 CPU seconds. Two cores would need about 63 minutes. The spec check
of the filter took 1,196 s (2,211 s), its faults 322 s (586 s) and int1's
spec check 51 s. Analysis time that ngspice printed for each whole-filter
simulation, up to eight side by side (wall time of 78d8b19 in brackets):

==================  ===========================  =======================
Bench               Seconds                      Accepted time points
==================  ===========================  =======================
thd, 4.12 ms        548 to 630 (1,067 to 1,135)  72,066
tones, 3.12 ms      348 to 395 (790 to 819)      53,812
step, typ, 1.0 ms   123 to 153 with the samples  21,477
                    (272 to 278)
step, slow          174 (408)                    26,555
step, slow, 70 C    218 (425)                    26,179
==================  ===========================  =======================

The longest single simulation is thd at fast, 630 s. The command benches
printed model 194 to 227 s a corner, startup 138 to 180 s, loops 57 to
59 s, noise 35 to 39 s and phasegen_flow 86 s. The ADC's sampler costs
about 10 % more time points than the same bench without it (534 against
487 a period), mostly at the rise of SAMPLE, where the sampler's kick
settles.

CPU of the design runs for this change (user plus system, several side by
side on 8 cores): the 0.5 ms and shorter experiment decks of the clock and
tolerances 30 runs, 2,050 s in all (13 to 158 s each); the before and after
benches at typ and slow for the tables above 7,900 s (tones 1,033 and 318 s,
thd 2,670 s for typ and 70 C before, step 685 and 260 s at typ, 975 and 269 s
at slow, startup 308 and 122 s); the benches through the sampler at typ and
slow 1,533 s (thd 827, step at slow 256, model 154, startup 118 and 105 at
fast, loops 44, noise 34 s); the logic bench, flow and tests about 100 s;
the runs of the sampler's bench and model code while writing them about
2,000 s.

The CI run of c3efbca on a clean clone with an empty HOME (2026-12-26) ended
in SIGNOFF PASS for both configurations and gave the same value for every
row of spec/values.csv as the run above. It shared the 8 cores with other
simulations, so its 2,481 s of make check measure neither its wall time nor
its CPU, and no CPU total was taken.

NMOS-input OTAs
---------------

The CI run of 99353ec (the NMOS-input OTAs, int1 redrawn) on a clean clone
with an empty HOME and 8 cores, with nothing else running, took 34 min 5 s
of wall time and 9,936 CPU seconds (9,861 user, 75 system); make check took
2,040 s, the filter's spec check 1,448 s and its faults 464 s. That is over
the 9,500 CPU s that the work on these OTAs was given. The counts show that
the circuit did not cost it: against the CI run of c3efbca (PMOS-input OTAs,
the same day and machine, with other simulations beside it), the
whole-filter runs took the same number of time points within 0.5 % and
of iterations within 2 %:

==================  ====================  ===================  ====================
Bench               Accepted time points  Iterations           Analysis time
==================  ====================  ===================  ====================
tones, 3.12 ms      53,812 / 54,070       195,381 / 199,245    611 / 614 s
thd, 4.12 ms        72,066 / 72,270       264,116 / 267,844    856 / 664 s
step, 1.0 ms        21,477 / 21,479       72,659 / 73,492      218 / 200 s
step, slow          26,555 / 26,509       94,707 / 94,476      269 / 315 s
==================  ====================  ===================  ====================

This machine took about 3.1 ms an iteration on the tones deck in both runs,
against about 1.9 ms in the runs of the sampler's before and after above,
so the same work costs about 1.6 times the CPU seconds of the earlier
machine, whose CI run of these benches took 7,531 CPU s. The added rows
(the noise factor at five points, the bias being ready before RST) cost
about 60 s of CPU. By counts the whole run is where the sampler's work left
it; by this machine's seconds it was 436 s over its budget, and the longest
single simulation, thd at fast, took 667 s.

A second CI run, of 4ae7590 (the same circuits and benches; comments and
documents changed), on a clean clone with an empty HOME and nothing else
running, took 31 min 25 s and 8,995 CPU seconds (8,923 user, 72 system),
with make check at 1,881 s and every value of spec/values.csv equal to the
run of 99353ec. tones at typ took 476 s of analysis there against 614 s, and
thd at fast 667 s in both, so the same work varies by about 10 % in CPU
seconds from run to run on this machine. That run is within the budget.

A third, of 3644cb0 (the bias bench's VICM load changed to the capacitor
arrays, which moved bias_start at slow from 12.08 to 12.1 us and nothing
else), took 38 min 23 s and 11,210 CPU seconds (11,118 user, 92 system),
with the same iteration counts (tones at typ 199,245) and tones at typ at
657 s of analysis. The three runs of the same work thus took 8,995 to 11,210
CPU s and 31 to 38 minutes on this machine, so the budgets of 9,500 CPU s and
35 minutes are met or missed by the machine's speed on the day rather than
by the design; only the counts compare runs. Analysis time per bench in that
run, summed over its corners and samples: step 3,144 s (12 runs), thd 3,007 s,
tones 1,860 s, model 668 s, startup 468 s, noise 156 s, loops 136 s and the
phase generator's flow 112 s; the block benches do not print theirs.
