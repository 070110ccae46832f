.include int1.spice
.include int2.spice
.include bias.spice
.include clkdrv.spice

.subckt kutla_biquad vinp vinn voutp voutn vcm ibias pd phi1 phi1e phi2 phi2e rst vdda vssa

* CLOCK DRIVERS AND BIAS
XCLK phi1 phi1e phi2 phi2e rst p1 p1b p1e p1eb p2 p2b p2e p2eb r rb vdda vssa clkdrv
XBIAS ibias pd r rb vbn_tail vbn_cas vbp_cas vbp_load vicm vdda vssa bias

* INTEGRATORS
XINT1 vinp vinn v1p v1n voutp voutn vcm vicm vbn_tail vbn_cas vbp_cas vbp_load
+ p1 p1b p1e p1eb p2 p2b p2e p2eb r rb vdda vssa int1
XINT2 v1p v1n voutp voutn vcm vicm vbn_tail vbn_cas vbp_cas vbp_load
+ p1 p1b p1e p1eb p2 p2b p2e p2eb r rb vdda vssa int2

* WIRE LOADS
* Clock lines run across both integrators, 0.1 pF each.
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
XWV1P v1p vssa cparasitic c=20f
XWV1N v1n vssa cparasitic c=20f
XWVICM vicm vssa cparasitic c=30f
XWB1 vbn_tail vssa cparasitic c=20f
XWB2 vbn_cas vssa cparasitic c=20f
XWB3 vbp_cas vssa cparasitic c=20f
XWB4 vbp_load vssa cparasitic c=20f
XWVCM vcm vssa cparasitic c=30f
.ends kutla_biquad
