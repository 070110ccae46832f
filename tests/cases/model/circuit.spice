* A filter cut down to the capacitors that the model reads, with unit counts and wiring
* of round values. int1 is flat, as an extraction writes it, and int2 keeps its hierarchy.

.subckt int1 vinp vinn v1p v1n voutp voutn vcm vicm vbp_tail vbp_cas vbn_cas vbn_load
+ phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb rst rstb vdda vssa
X0 c1tp c1bp cap_cmim w=11.5u l=11.5u
X1 c1tp c1bp cap_cmim w=11.5u l=11.5u
X2 c1tn c1bn cap_cmim w=11.5u l=11.5u
X3 c1tn c1bn cap_cmim w=11.5u l=11.5u
X4 c4tp c4bp cap_cmim w=11.5u l=11.5u
X5 c4tp c4bp cap_cmim w=11.5u l=11.5u
X6 c4tn c4bn cap_cmim w=11.5u l=11.5u
X7 c4tn c4bn cap_cmim w=11.5u l=11.5u
X8 inn v1p cap_cmim w=11.5u l=11.5u m=8
X9 inp v1n cap_cmim w=11.5u l=11.5u m=8
X10 v1p cmfb cap_cmim w=11.5u l=11.5u m=2
X11 v1n cmfb cap_cmim w=11.5u l=11.5u m=2
X12 xcmfb_sp xcmfb_scp cap_cmim w=11.5u l=11.5u m=2
X13 xcmfb_sn xcmfb_scn cap_cmim w=11.5u l=11.5u m=2
X14 xota_xn inp xota_tail xota_tail sg13_lv_pmos w=50u l=2.5u ng=10
X15 xota_xp inn xota_tail xota_tail sg13_lv_pmos w=50u l=2.5u ng=10
Cw0 c1tp c1bp 4f
Cw1 c1tp c1bn 1f
Cw2 c1tn c1bn 4f
Cw3 c1tn c1bp 1f
Cw4 inn v1p 10f
Cw5 inn v1n 2f
Cw6 inp v1n 10f
Cw7 inp v1p 2f
Cw8 inn vssa 5f
Cw9 inp vssa 5f
Cw10 inn inp 3f
Cw11 inn c1tp 7f
Cw12 inp c1tn 7f
Cw13 v1p vssa 20f
Cw14 v1n vssa 20f
Cw15 v1p v1n 5f
Cw16 c4tp c1bp 2f
Cw17 c4tn c1bn 2f
Cw18 c1tp v1p 1f
Cw19 c1tn v1n 1f
Cw20 inn c1bp 3f
Cw21 inp c1bn 3f
.ends int1

.subckt sense outp outn cmfb
XCCP outp cmfb cap_cmim w=11.5u l=11.5u m=2
XCCN outn cmfb cap_cmim w=11.5u l=11.5u m=2
XCSP sp scp cap_cmim w=11.5u l=11.5u m=2
XCSN sn scn cap_cmim w=11.5u l=11.5u m=2
.ends sense

.subckt int2 v1p v1n voutp voutn vcm vicm vbp_tail vbp_cas vbn_cas vbn_load
+ phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb rst rstb vdda vssa
XCMFB voutp voutn cmfb sense
XC2P c2tp c2bp cap_cmim w=11.5u l=11.5u m=4
XC2N c2tn c2bn cap_cmim w=11.5u l=11.5u m=4
XC6P c6tp c6bp cap_cmim w=11.5u l=11.5u m=3
XC6N c6tn c6bn cap_cmim w=11.5u l=11.5u m=3
XCBP inn voutp cap_cmim w=11.5u l=11.5u m=9
XCBN inp voutn cap_cmim w=11.5u l=11.5u m=9
XCOP vssa voutp cap_cmim w=11.5u l=11.5u m=5
XCON vssa voutn cap_cmim w=11.5u l=11.5u m=5
XW0 v1p vssa cparasitic c=3f
XW1 v1n vssa cparasitic c=3f
XW2 inn vssa cparasitic c=15f
XW3 inp vssa cparasitic c=15f
XW4 voutp vssa cparasitic c=30f
XW5 voutn vssa cparasitic c=30f
.ends int2

.subckt kutla_biquad vinp vinn voutp voutn vcm ibias pd phi1 phi1e phi2 phi2e rst vdda vssa
XINT1 vinp vinn v1p v1n voutp voutn vcm vicm vbp_tail vbp_cas vbn_cas vbn_load
+ p1 p1b p1e p1eb p2 p2b p2e p2eb r rb vdda vssa int1
XINT2 v1p v1n voutp voutn vcm vicm vbp_tail vbp_cas vbn_cas vbn_load
+ p1 p1b p1e p1eb p2 p2b p2e p2eb r rb vdda vssa int2
XWV1P v1p vssa cparasitic c=20f
XWV1N v1n vssa cparasitic c=20f
.ends kutla_biquad
