* BENCH CLOCK
* 1.024 MHz with 5 ns edges from a 1 kOhm source into one logic input
VCLK clk_source 0 pulse(0 {vddd} 100n 5n 5n 483.28125n 976.5625n)
RCLK clk_source clk 1k
CCLK clk 0 5f

* POWER-DOWN PAD
* pd_fall is a parameter of the including deck
VPD pd_source 0 pwl(0 {vddd} {pd_fall} {vddd} {pd_fall+5n} 0)
RPD pd_source pd 1k
CPD pd 0 1p

* PHASE GENERATOR
APGIN [clk pd] [clk_logic pd_logic] phasegen_in
APG [clk_logic pd_logic] [phi1_logic phi1e_logic phi2_logic phi2e_logic rst_logic] phasegen_rtl
APGOUT [phi1_logic phi1e_logic phi2_logic phi2e_logic rst_logic]
+ [phi1_in phi1e_in phi2_in phi2e_in rst_in] phasegen_out

* The input bridge has a single threshold. A clock that crosses an unknown band
* gives Icarus two rising edges for one, and the counter then runs at twice the rate.
.model phasegen_in adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd}
+ rise_delay=100p fall_delay=100p)
* delay is the clock-to-output time
.model phasegen_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/phasegen.vvp"]
+ delay=300p
.model phasegen_out dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2}
+ t_rise=200p t_fall=200p)
