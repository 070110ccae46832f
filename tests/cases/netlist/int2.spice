.include blocks.spice
.include caparray.spice

.subckt int2 v1p v1n voutp voutn vcm vicm vbp_tail vbp_cas vbn_cas vbn_load
+ phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb rst rstb vdda vssa
XOTA inp inn voutp voutn cmfb vbp_tail vbp_cas vbn_cas vbn_load vdda vssa ota2
XCMFB voutp voutn cmfb vcm vbn_load phi1 phi1b rst vdda vssa cmfb
XCBP inn voutp vssa carray_cb
XCBN inp voutn vssa carray_cb
XCOP vssa voutp vssa carray_co
XCON vssa voutn vssa carray_co
XC2P c2tp c2bp vssa carray_c2
XC2N c2tn c2bn vssa carray_c2
XS1 v1p c2bp phi1 phi1b vdda vssa tgate
XS7 c2tp inn phi2 phi2b vdda vssa tgate
XC6P c6tp c6bp vssa carray_c6
XC6N c6tn c6bn vssa carray_c6
XS9 voutn c6bp phi1 phi1b vdda vssa tgate
XS15 c6tp inn phi2 phi2b vdda vssa tgate
.ends int2
