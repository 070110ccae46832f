.include ota.spice
.include cmfb.spice
.include tgate.spice
.include caparray.spice

.subckt int2 v1p v1n voutp voutn vcm vicm vbn_tail vbn_cas vbp_cas vbp_load
+ phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb rst rstb vdda vssa

* OTA AND COMMON-MODE FEEDBACK
XOTA inp inn voutp voutn cmfb vbn_tail vbn_cas vbp_cas vbp_load vdda vssa ota2
XCMFB voutp voutn cmfb vcm vbp_load phi1 phi1b phi2 phi2b rst rstb vdda vssa cmfb

* INTEGRATING AND OUTPUT CAPACITORS
XCBP inn voutp vssa carray_cb
XCBN inp voutn vssa carray_cb
XCOP vssa voutp vssa carray_co
XCON vssa voutn vssa carray_co

* BRANCH C2, SAMPLES V1 WHILE INT1 INTEGRATES
XC2P c2tp c2bp vssa carray_c2
XC2N c2tn c2bn vssa carray_c2
XS1 v1p c2bp phi1 phi1b vdda vssa tgate
XS2 v1n c2bn phi1 phi1b vdda vssa tgate
XS3 c2tp vicm phi1e phi1eb vdda vssa tgate
XS4 c2tn vicm phi1e phi1eb vdda vssa tgate
XS5 c2bp vcm phi2 phi2b vdda vssa tgate
XS6 c2bn vcm phi2 phi2b vdda vssa tgate
XS7 c2tp inn phi2 phi2b vdda vssa tgate
XS8 c2tn inp phi2 phi2b vdda vssa tgate

* DAMPING BRANCH C6, SAMPLES VOUT WHILE INT2 HOLDS, CROSSED
* It returns VOUT one half period later, which sets the delayed damping of the loop equations.
XC6P c6tp c6bp vssa carray_c6
XC6N c6tn c6bn vssa carray_c6
XS9 voutn c6bp phi1 phi1b vdda vssa tgate
XS10 voutp c6bn phi1 phi1b vdda vssa tgate
XS11 c6tp vicm phi1e phi1eb vdda vssa tgate
XS12 c6tn vicm phi1e phi1eb vdda vssa tgate
XS13 c6bp vcm phi2 phi2b vdda vssa tgate
XS14 c6bn vcm phi2 phi2b vdda vssa tgate
XS15 c6tp inn phi2 phi2b vdda vssa tgate
XS16 c6tn inp phi2 phi2b vdda vssa tgate

* RESET TO THE ZERO STATE
XS17 inn vicm rst rstb vdda vssa tgate
XS18 inp vicm rst rstb vdda vssa tgate
XS19 voutp vcm rst rstb vdda vssa tgate
XS20 voutn vcm rst rstb vdda vssa tgate

* WIRE LOADS
* 1 fF a unit under each bottom plate and 5 fF of routing on each array terminal
XW1 inn vssa cparasitic c=15f
XW2 inp vssa cparasitic c=15f
XW3 voutp vssa cparasitic c=153f
XW4 voutn vssa cparasitic c=153f
XW5 c2tp vssa cparasitic c=5f
XW6 c2tn vssa cparasitic c=5f
XW7 c2bp vssa cparasitic c=26f
XW8 c2bn vssa cparasitic c=26f
XW9 c6tp vssa cparasitic c=5f
XW10 c6tn vssa cparasitic c=5f
XW11 c6bp vssa cparasitic c=25f
XW12 c6bn vssa cparasitic c=25f
.ends int2
