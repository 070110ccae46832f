* REFERENCES
* The deck supplies VDDA. IBIAS is drawn from it, so the supply current holds
* the reference too.
VSSA vssa 0 0
VCMS vcm_source 0 dc {vdd/2} pwl(0 0 5u {vdd/2}) ; the transient ramps it with the supply
RCM vcm_source vcm 100
IBS vdda ibias 100n
RIB ibias 0 10G
CIB ibias 0 0.5p

* SIGNAL SOURCE
* The deck drives sigp and sign; the driver has 10 kOhm per side.
RSP sigp vinp 10k
RSN sign vinn 10k
CSP vinp 0 0.5p
CSN vinn 0 0.5p

* ADC SAMPLER
CLP voutp 0 2p
CLN voutn 0 2p

* DEVICE UNDER TEST
XDUT vinp vinn voutp voutn vcm ibias pd phi1_in phi1e_in phi2_in phi2e_in rst_in vdda vssa
+ kutla_biquad
