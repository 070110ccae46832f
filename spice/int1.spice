.include ota.spice
.include cmfb.spice
.include tgate.spice
.include caparray.spice

.subckt int1 vinp vinn v1p v1n voutp voutn vcm vicm vbn_tail vbn_cas vbp_cas vbp_load
+ phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb rst rstb vdda vssa

* OTA AND COMMON-MODE FEEDBACK
* inn is the virtual ground that CA ties to v1p, inp the one tied to v1n
XOTA inp inn v1p v1n cmfb vbn_tail vbn_cas vbp_cas vbp_load vdda vssa ota1
XCMFB v1p v1n cmfb vcm vbp_load phi2 phi2b phi1 phi1b rst rstb vdda vssa cmfb

* INTEGRATING CAPACITORS
XCAP inn v1p vssa carray_ca
XCAN inp v1n vssa carray_ca
XRING vssa carray_ring

* INPUT BRANCH C1, SAMPLES VIN IN PHI2
XC1P c1tp c1bp vssa carray_c1
XC1N c1tn c1bn vssa carray_c1
XS1 vinp c1bp phi2 phi2b vdda vssa tgate
XS2 vinn c1bn phi2 phi2b vdda vssa tgate
XS3 c1tp vicm phi2e phi2eb vdda vssa tgate
XS4 c1tn vicm phi2e phi2eb vdda vssa tgate
XS5 c1bp vcm phi1 phi1b vdda vssa tgate
XS6 c1bn vcm phi1 phi1b vdda vssa tgate
XS7 c1tp inn phi1 phi1b vdda vssa tgate
XS8 c1tn inp phi1 phi1b vdda vssa tgate

* FEEDBACK BRANCH C4, SAMPLES VOUT IN PHI2, CROSSED FOR THE MINUS SIGN
XC4P c4tp c4bp vssa carray_c4
XC4N c4tn c4bn vssa carray_c4
XS9 voutn c4bp phi2 phi2b vdda vssa tgate
XS10 voutp c4bn phi2 phi2b vdda vssa tgate
XS11 c4tp vicm phi2e phi2eb vdda vssa tgate
XS12 c4tn vicm phi2e phi2eb vdda vssa tgate
XS13 c4bp vcm phi1 phi1b vdda vssa tgate
XS14 c4bn vcm phi1 phi1b vdda vssa tgate
XS15 c4tp inn phi1 phi1b vdda vssa tgate
XS16 c4tn inp phi1 phi1b vdda vssa tgate

* RESET TO THE ZERO STATE
* CA keeps VCM - VICM, so the OTA outputs are never tied to its inputs
XS17 inn vicm rst rstb vdda vssa tgate
XS18 inp vicm rst rstb vdda vssa tgate
XS19 v1p vcm rst rstb vdda vssa tgate
XS20 v1n vcm rst rstb vdda vssa tgate

.ends int1
