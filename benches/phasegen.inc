* BENCH CLOCK
* 1.024 MHz with 20 ns edges from an XSPICE square, which places its edges by temporary
* breakpoints, so ngspice goes on with its time step after each edge instead of restarting it at
* a tenth of the gap, as it does after a PULSE corner. The clock reaches only the phase
* generator's input bridge, an ideal threshold that draws no current, so it carries no source
* resistance or load capacitance, whose truncation error would cut the step at every edge.
* The square's first edge is a rise after half a period, so its levels are swapped: the clock
* starts high, and its rising edges end 20 ns past each whole period, where the bridge takes them.
ACLK 0 clk bench_clock
.model bench_clock square(cntl_array=[0 1] freq_array=[1.024e6 1.024e6]
+ out_low={vddd} out_high=0 duty_cycle=0.5 rise_time=20n fall_time=20n)

* POWER-DOWN PAD
* pd_fall is a parameter of the including deck
VPD pd_source 0 pwl(0 {vddd} {pd_fall} {vddd} {pd_fall+5n} 0)
RPD pd_source pd 1k
CPD pd 0 1p

* PHASE GENERATOR
APGIN [clk pd] [clk_logic pd_logic] phasegen_in
APG [clk_logic pd_logic] [phi1_logic phi1e_logic phi2_logic phi2e_logic rst_logic sample_logic]
+ phasegen_rtl
APGOUT [phi1_logic phi1e_logic phi2_logic phi2e_logic rst_logic sample_logic]
+ [phi1_in phi1e_in phi2_in phi2e_in rst_in sample_in] phasegen_out

* The input bridge has a single threshold. A clock that crosses an unknown band
* gives Icarus two rising edges for one, and the counter then runs at twice the rate.
.model phasegen_in adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd}
+ rise_delay=100p fall_delay=100p)
* delay is the clock-to-output time
.model phasegen_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/phasegen.vvp"]
+ delay=300p
.model phasegen_out dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2}
+ t_rise=200p t_fall=200p)
