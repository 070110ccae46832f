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
CLP voutp 0 2p
CLN voutn 0 2p

* DEVICE UNDER TEST
XDUT vinp vinn voutp voutn vcm ibias pd phi1_in phi1e_in phi2_in phi2e_in rst_in vdda vssa
+ kutla_biquad
