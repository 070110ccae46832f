* int1 as an extraction writes it: one flat subcircuit, devices renumbered,
* the nets inside the OTA and the CMFB named instance_net

.subckt int1 vinp vinn v1p v1n voutp voutn vcm vicm vbp_tail vbp_cas vbn_cas vbn_load phi1 phi1b phi1e
+ phi1eb phi2 phi2b phi2e phi2eb rst rstb vdda vssa
XM0 xota_tail vbp_tail vdda vdda sg13_lv_pmos w=5u l=4u ng=5
XM1 xota_tail vbp_tail vdda vdda sg13_lv_pmos w=5u l=4u ng=5
XM2 xota_xn inp xota_tail xota_tail sg13_lv_pmos w=50u l=2.5u ng=10
XM3 xota_xp inn xota_tail xota_tail sg13_lv_pmos w=50u l=2.5u ng=10
XM4 v1n vbp_cas xota_xn vdda sg13_lv_pmos w=4.5u l=1u ng=2
XM5 v1p vbp_cas xota_xp vdda sg13_lv_pmos w=4.5u l=1u ng=2
XM6 v1n vbn_load vssa vssa sg13_lv_nmos w=0.5u l=16u ng=2
XM7 v1p vbn_load vssa vssa sg13_lv_nmos w=0.5u l=16u ng=2
XM8 v1n cmfb vssa vssa sg13_lv_nmos w=0.75u l=16u ng=3
XM9 v1p cmfb vssa vssa sg13_lv_nmos w=0.75u l=16u ng=3
XC0 v1p cmfb cap_cmim w=11.5u l=11.5u
XC1 v1n cmfb cap_cmim w=11.5u l=11.5u
XC2 xcmfb_sp vbn_load cap_cmim w=11.5u l=11.5u
XM10 vcm phi2 xcmfb_sp vssa sg13_lv_nmos w=0.3u l=0.5u ng=1
XM11 vcm phi2b xcmfb_sp vdda sg13_lv_pmos w=0.6u l=0.5u ng=1
XM12 cmfb rst vbn_load vssa sg13_lv_nmos w=0.3u l=0.5u ng=1
XC3 inn v1p cap_cmim w=11.5u l=11.5u
XC4 inn v1p cap_cmim w=11.5u l=11.5u
XC5 inn v1p cap_cmim w=11.5u l=11.5u
XC6 inn v1p cap_cmim w=11.5u l=11.5u
XC7 inn v1p cap_cmim w=11.5u l=11.5u
XC8 inn v1p cap_cmim w=11.5u l=11.5u
XC9 inn v1p cap_cmim w=11.5u l=11.5u
XC10 inn v1p cap_cmim w=11.5u l=11.5u
XC11 inp v1n cap_cmim w=11.5u l=11.5u
XC12 inp v1n cap_cmim w=11.5u l=11.5u
XC13 inp v1n cap_cmim w=11.5u l=11.5u
XC14 inp v1n cap_cmim w=11.5u l=11.5u
XC15 inp v1n cap_cmim w=11.5u l=11.5u
XC16 inp v1n cap_cmim w=11.5u l=11.5u
XC17 inp v1n cap_cmim w=11.5u l=11.5u
XC18 inp v1n cap_cmim w=11.5u l=11.5u
XC19 c1tp c1bp cap_cmim w=11.5u l=11.5u
XC20 c1tp c1bp cap_cmim w=11.5u l=11.5u
XC21 c1tp c1bp cap_cmim w=11.5u l=11.5u
XC22 c1tn c1bn cap_cmim w=11.5u l=11.5u
XC23 c1tn c1bn cap_cmim w=11.5u l=11.5u
XC24 c1tn c1bn cap_cmim w=11.5u l=11.5u
XC25 c4tp c4bp cap_cmim w=11.5u l=11.5u
XC26 c4tp c4bp cap_cmim w=11.5u l=11.5u
XC27 c4tp c4bp cap_cmim w=11.5u l=11.5u
XC28 c4tn c4bn cap_cmim w=11.5u l=11.5u
XC29 c4tn c4bn cap_cmim w=11.5u l=11.5u
XC30 c4tn c4bn cap_cmim w=11.5u l=11.5u
XM13 vinp phi2 c1bp vssa sg13_lv_nmos w=1u l=0.5u
XM14 vinp phi2b c1bp vdda sg13_lv_pmos w=2u l=0.5u
XM15 vinn phi2 c1bn vssa sg13_lv_nmos w=1u l=0.5u
XM16 vinn phi2b c1bn vdda sg13_lv_pmos w=2u l=0.5u
XM17 c1tp phi1 inn vssa sg13_lv_nmos w=1u l=0.5u
XM18 c1tp phi1b inn vdda sg13_lv_pmos w=2u l=0.5u
XM19 c1tn phi1 inp vssa sg13_lv_nmos w=1u l=0.5u
XM20 c1tn phi1b inp vdda sg13_lv_pmos w=2u l=0.5u
XM21 voutn phi2 c4bp vssa sg13_lv_nmos w=1u l=0.5u
XM22 voutn phi2b c4bp vdda sg13_lv_pmos w=2u l=0.5u
XM23 voutp phi2 c4bn vssa sg13_lv_nmos w=1u l=0.5u
XM24 voutp phi2b c4bn vdda sg13_lv_pmos w=2u l=0.5u
C0 inn vssa 12.3f
C1 inp vssa 12.1f
C2 v1p vssa 84.7f
C3 v1n vssa 85.2f
C4 c1tp c1bp 0.41f
.ends int1
