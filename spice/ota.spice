.subckt ota1 inp inn outp outn cmfb vbp_tail vbp_cas vbn_cas vbn_load vdda vssa

* TAIL
XMT tail vbp_tail vdda vdda sg13_lv_pmos w=9u l=4u ng=9 ; nine bias units of 1u/4u at 0.1 uA

* INPUT PAIR
* inn drives outp, so outp rises with inp
XM1 xn inp tail tail sg13_lv_pmos w=45u l=2.5u ng=9 ; 10 nA/um, weak inversion, 112 um2 for flicker
XM2 xp inn tail tail sg13_lv_pmos w=45u l=2.5u ng=9

* PMOS CASCODES
XM3 outn vbp_cas xn vdda sg13_lv_pmos w=4u l=1u ng=1
XM4 outp vbp_cas xp vdda sg13_lv_pmos w=4u l=1u ng=1

* NMOS CASCODES
XM5 outn vbn_cas yn vssa sg13_lv_nmos w=6u l=3u ng=1
XM6 outp vbn_cas yp vssa sg13_lv_nmos w=6u l=3u ng=1

* NMOS LOADS, FIXED PART AND CMFB PART
XM7 yn vbn_load vssa vssa sg13_lv_nmos w=0.5u l=16u ng=2 ; two bias fingers, 0.2 uA, gm/Id near 9
XM8 yp vbn_load vssa vssa sg13_lv_nmos w=0.5u l=16u ng=2
XM9 yn cmfb vssa vssa sg13_lv_nmos w=0.625u l=16u ng=2 ; carries the other 0.25 uA with cmfb at vbn_load
XM10 yp cmfb vssa vssa sg13_lv_nmos w=0.625u l=16u ng=2
.ends ota1

.subckt ota2 inp inn outp outn cmfb vbp_tail vbp_cas vbn_cas vbn_load vdda vssa

* TAIL
XMT tail vbp_tail vdda vdda sg13_lv_pmos w=16u l=4u ng=16 ; sixteen bias units

* INPUT PAIR
XM1 xn inp tail tail sg13_lv_pmos w=80u l=2.5u ng=16 ; same density as ota1, so one VICM serves both
XM2 xp inn tail tail sg13_lv_pmos w=80u l=2.5u ng=16

* PMOS CASCODES
XM3 outn vbp_cas xn vdda sg13_lv_pmos w=7.1u l=1u ng=1
XM4 outp vbp_cas xp vdda sg13_lv_pmos w=7.1u l=1u ng=1

* NMOS CASCODES
XM5 outn vbn_cas yn vssa sg13_lv_nmos w=10.7u l=3u ng=1
XM6 outp vbn_cas yp vssa sg13_lv_nmos w=10.7u l=3u ng=1

* NMOS LOADS, FIXED PART AND CMFB PART
XM7 yn vbn_load vssa vssa sg13_lv_nmos w=1u l=16u ng=4
XM8 yp vbn_load vssa vssa sg13_lv_nmos w=1u l=16u ng=4
XM9 yn cmfb vssa vssa sg13_lv_nmos w=1u l=16u ng=4
XM10 yp cmfb vssa vssa sg13_lv_nmos w=1u l=16u ng=4
.ends ota2
