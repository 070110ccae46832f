* REFERENCES
* The deck supplies VDDA. IBIAS is drawn from it, so the supply current holds
* the reference too.
VSSA vssa 0 0
VCMS vcm_source 0 dc {vdd/2} pwl(0 0 5u {vdd/2}) ; the transient ramps it with the supply
RCM vcm_source vcm 100
* The reference is the PMOS output of a current source on VDDA. Its 100 nA falls to zero as
* the pin comes within a few kT/q of VDDA, as a weakly inverted output does, so a pin held at
* VDDA draws nothing from it. The exponent is clamped to keep a pin above VDDA finite.
BIBS vdda ibias i = 100n*(1 - exp(-max(v(vdda) - v(ibias), -0.1)/26m))
RIB ibias vdda 10G ; output resistance, returned to its own supply
CIB ibias 0 0.5p

* SIGNAL SOURCE
* The deck drives sigp and sign; the driver has 10 kOhm per side.
RSP sigp vinp 10k
RSN sign vinn 10k
CSP vinp 0 0.5p
CSN vinn 0 0.5p

* ADC SAMPLER
* 2 pF a side tracks VOUT while SAMPLE is high and holds from its fall while the ADC converts.
* The ADC resets it to VCM in the first clock of PHI1, one clock before the next track, so
* every track starts with the whole signal charge to deliver.
STP voutp adcp sample_in 0 adc_switch
STN voutn adcn sample_in 0 adc_switch
CHP adcp 0 2p
CHN adcn 0 2p
SRP adcp vcm adc_reset_in 0 adc_switch
SRN adcn vcm adc_reset_in 0 adc_switch
.model adc_switch sw(vt={0.5*vddd} vh=0 ron=1k roff=1e12)

* ADC RESET
* high from PHI1E's rise until the next clock edge
AADCLATE phi1e_logic clk_logic NULL NULL phi1e_late NULL adc_flop
AADCRST [phi1e_logic ~phi1e_late] adc_reset_logic adc_and
AADCOUT [adc_reset_logic] [adc_reset_in] phasegen_out
.model adc_flop d_dff(clk_delay=100p set_delay=100p reset_delay=100p)
.model adc_and d_and(rise_delay=100p fall_delay=100p)

* DEVICE UNDER TEST
XDUT vinp vinn voutp voutn vcm ibias pd phi1_in phi1e_in phi2_in phi2e_in rst_in vdda vssa
+ kutla_biquad
