.include blocks.spice
.include caparray.spice

.subckt int1 vinp vinn v1p v1n voutp voutn vcm vicm vbp_tail vbp_cas vbn_cas vbn_load
+ phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb rst rstb vdda vssa

* OTA AND COMMON-MODE FEEDBACK
XOTA inp inn v1p v1n cmfb vbp_tail vbp_cas vbn_cas vbn_load vdda vssa ota1
XCMFB v1p v1n cmfb vcm vbn_load phi2 phi2b rst vdda vssa cmfb

* INTEGRATING CAPACITORS
XCAP inn v1p vssa carray_ca
XCAN inp v1n vssa carray_ca

* INPUT BRANCH C1
XC1P c1tp c1bp vssa carray_c1
XC1N c1tn c1bn vssa carray_c1
XS1 vinp c1bp phi2 phi2b vdda vssa tgate
XS2 vinn c1bn phi2 phi2b vdda vssa tgate
XS7 c1tp inn phi1 phi1b vdda vssa tgate
XS8 c1tn inp phi1 phi1b vdda vssa tgate

* FEEDBACK BRANCH C4
XC4P c4tp c4bp vssa carray_c4
XC4N c4tn c4bn vssa
+ carray_c4
XS9 voutn c4bp phi2 phi2b vdda vssa tgate
XS10 voutp c4bn phi2 phi2b vdda vssa tgate

* WIRE LOADS
XW1 inn vssa cparasitic c=15f
XW2 inp vssa cparasitic c = 15f
.ends int1
