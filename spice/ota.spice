.subckt ota1 inp inn outp outn cmfb vbp_tail vbp_cas vbn_cas vbn_load vdda vssa

* TAIL
XMT tail vbp_tail vdda vdda sg13_lv_pmos w=40u l=4u ng=10 ; ten bias units of 4u/4u at 0.1 uA, wide for a low Vdsat

* INPUT PAIR
* inn drives outp, so outp rises with inp
XM1 xn inp tail tail sg13_lv_pmos w=50u l=2.5u ng=10 ; 10 nA/um, weak inversion, 125 um2 for flicker
XM2 xp inn tail tail sg13_lv_pmos w=50u l=2.5u ng=10
XMD1 tail tail tail tail sg13_lv_pmos w=5u l=2.5u ng=1 ; row-end dummies, in the pair's well
XMD2 tail tail tail tail sg13_lv_pmos w=5u l=2.5u ng=1

* PMOS CASCODES
XM3 outn vbp_cas xn vdda sg13_lv_pmos w=4.5u l=1u ng=2 ; five cascode units of 0.9u
XM4 outp vbp_cas xp vdda sg13_lv_pmos w=4.5u l=1u ng=2

* NMOS CASCODES
XM5 outn vbn_cas yn vssa sg13_lv_nmos w=6.65u l=3u ng=2 ; five cascode units of 1.33u
XM6 outp vbn_cas yp vssa sg13_lv_nmos w=6.65u l=3u ng=2

* NMOS LOADS, FIXED PART AND CMFB PART
* Five bias fingers a side, the same 0.25u/16u as the reference, so the loads sum
* exactly to the tail with cmfb at vbn_load.
XM7 yn vbn_load vssa vssa sg13_lv_nmos w=0.5u l=16u ng=2 ; two fingers, 0.2 uA, gm/Id near 9
XM8 yp vbn_load vssa vssa sg13_lv_nmos w=0.5u l=16u ng=2
XM9 yn cmfb vssa vssa sg13_lv_nmos w=0.75u l=16u ng=3 ; three fingers, 0.3 uA
XM10 yp cmfb vssa vssa sg13_lv_nmos w=0.75u l=16u ng=3
XMD3 vssa vssa vssa vssa sg13_lv_nmos w=0.25u l=16u ng=1 ; row-end dummies
XMD4 vssa vssa vssa vssa sg13_lv_nmos w=0.25u l=16u ng=1
.ends ota1

.subckt ota2 inp inn outp outn cmfb vbp_tail vbp_cas vbn_cas vbn_load vdda vssa

* TAIL
XMT tail vbp_tail vdda vdda sg13_lv_pmos w=72u l=4u ng=18 ; eighteen bias units

* INPUT PAIR
XM1 xn inp tail tail sg13_lv_pmos w=90u l=2.5u ng=18 ; same density as ota1, so one VICM serves both
XM2 xp inn tail tail sg13_lv_pmos w=90u l=2.5u ng=18

* PMOS CASCODES
XM3 outn vbp_cas xn vdda sg13_lv_pmos w=8.1u l=1u ng=2 ; nine cascode units
XM4 outp vbp_cas xp vdda sg13_lv_pmos w=8.1u l=1u ng=2

* NMOS CASCODES
XM5 outn vbn_cas yn vssa sg13_lv_nmos w=11.97u l=3u ng=2
XM6 outp vbn_cas yp vssa sg13_lv_nmos w=11.97u l=3u ng=2

* NMOS LOADS, FIXED PART AND CMFB PART
XM7 yn vbn_load vssa vssa sg13_lv_nmos w=1u l=16u ng=4 ; four bias fingers
XM8 yp vbn_load vssa vssa sg13_lv_nmos w=1u l=16u ng=4
XM9 yn cmfb vssa vssa sg13_lv_nmos w=1.25u l=16u ng=5 ; five bias fingers
XM10 yp cmfb vssa vssa sg13_lv_nmos w=1.25u l=16u ng=5
.ends ota2
