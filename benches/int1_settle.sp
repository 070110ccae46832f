first integrator alone, full-scale steps into its real loads

.param pd_fall=20u
.include ../spice/bias.spice
.include ../spice/clkdrv.spice
.include ../spice/tgate.spice
.include ../spice/caparray.spice
.include phasegen.inc

* SUPPLIES, REFERENCES AND CONTROL
VDDA vdda 0 pwl(0 0 5u {vdd})
VSSA vssa 0 0
VCMS vcm_source 0 pwl(0 0 5u {vdd/2})
RCM vcm_source vcm 100
IBS vdda ibias 100n
RIB ibias 0 10G
CIB ibias 0 0.5p

* BIAS, DRIVERS AND CLOCK LINES
XBIAS ibias pd r rb vbn_tail vbn_cas vbp_cas vbp_load vicm vdda vssa bias
XCLK phi1_in phi1e_in phi2_in phi2e_in rst_in p1 p1b p1e p1eb p2 p2b p2e p2eb r rb vdda vssa clkdrv
XWP1 p1 vssa cparasitic c=100f
XWP1B p1b vssa cparasitic c=100f
XWP1E p1e vssa cparasitic c=100f
XWP1EB p1eb vssa cparasitic c=100f
XWP2 p2 vssa cparasitic c=100f
XWP2B p2b vssa cparasitic c=100f
XWP2E p2e vssa cparasitic c=100f
XWP2EB p2eb vssa cparasitic c=100f
XWR r vssa cparasitic c=100f
XWRB rb vssa cparasitic c=100f

* STIMULUS
* The input and the fed-back output flip each period in the middle of PHI1, while C1 and C4
* hold their samples, so every integration is a full-scale step of a1 + a4 times 0.3 V and V1
* returns to zero the period after.
VSTEP step 0 pulse(-1 1 29.567u 50n 50n 31.2u 62.5u)
BINP sigp 0 v = v(vcm) + 0.15 * v(step)
BINN sign 0 v = v(vcm) - 0.15 * v(step)
BOUTP drivep 0 v = v(vcm) - 0.15 * v(step)
BOUTN driven 0 v = v(vcm) + 0.15 * v(step)
RSP sigp vinp 10k
RSN sign vinn 10k
CSP vinp 0 0.5p
CSN vinn 0 0.5p
ROP drivep voutp 10k
RON driven voutn 10k
COP voutp 0 8p
CON voutn 0 8p

* DEVICE UNDER TEST
XDUT vinp vinn v1p v1n voutp voutn vcm vicm vbn_tail vbn_cas vbp_cas vbp_load
+ p1 p1b p1e p1eb p2 p2b p2e p2eb r rb vdda vssa int1

* LOAD, THE C2 BRANCH OF THE SECOND INTEGRATOR
* In PHI1 the branch loads V1 exactly as in the filter. In PHI2 it gives its charge to a buffered
* copy of VICM, which stands for INT2's virtual ground; into VICM itself that charge would kick
* the replica every period.
EVG vg2 0 vicm 0 1
XC2P c2tp c2bp vssa carray_c2
XC2N c2tn c2bn vssa carray_c2
XL1 v1p c2bp p1 p1b vdda vssa tgate
XL2 v1n c2bn p1 p1b vdda vssa tgate
XL3 c2tp vicm p1e p1eb vdda vssa tgate
XL4 c2tn vicm p1e p1eb vdda vssa tgate
XL5 c2bp vcm p2 p2b vdda vssa tgate
XL6 c2bn vcm p2 p2b vdda vssa tgate
XL7 c2tp vg2 p2 p2b vdda vssa tgate
XL8 c2tn vg2 p2 p2b vdda vssa tgate
XW1 v1p vssa cparasitic c=46f
XW2 v1n vssa cparasitic c=46f

* 0.1 % of the 79 mV step is 79 uV, so the run needs reltol 1e-5.
.option method=gear reltol=1e-5 vntol=1e-7
.control
set wr_singlescale
set wr_vecnames
save v(p1) v(p1e) v(r) v(v1p) v(v1n)
tran 20n 215u 0 100n
let phi1 = v(p1)
let phi1e = v(p1e)
let rst = v(r)
let v1p = v(v1p)
let v1n = v(v1n)
wrdata int1_settle.dat phi1 phi1e rst v1p v1n
.endc
.end
