.subckt ota1 inp inn outp outn cmfb vbn_tail vbn_cas vbp_cas vbp_load vdda vssa

* TAIL
XMT tail vbn_tail vssa vssa sg13_lv_nmos w=80u l=2u ng=10 ; ten bias units of 8u/2u at 0.1 uA, deep weak inversion, Vdsat 5 mV below a 1u unit's

* INPUT PAIR
* inn drives outp, so outp rises with inp
XM1 xn inp tail vssa sg13_lv_nmos w=50u l=3u ng=10 ; 10 nA/um, deep weak inversion; 3 um for the output resistance
XM2 xp inn tail vssa sg13_lv_nmos w=50u l=3u ng=10
XMD1 tail tail tail vssa sg13_lv_nmos w=5u l=3u ng=1 ; row-end dummies
XMD2 tail tail tail vssa sg13_lv_nmos w=5u l=3u ng=1

* NMOS CASCODES
* Tail, pair and cascode sit in deep weak inversion, where Vdsat is close to 4 kT/q, because
* the bottom of the stack has only 376 mV at 1.08 V and full-scale swing. The weakly inverted
* NMOS has a low output resistance, so the cascode is long.
XM3 outn vbn_cas xn vssa sg13_lv_nmos w=50u l=3u ng=5 ; five cascode units of 10u/3u
XM4 outp vbn_cas xp vssa sg13_lv_nmos w=50u l=3u ng=5

* PMOS CASCODES
XM5 outn vbp_cas yn vdda sg13_lv_pmos w=36u l=0.5u ng=5 ; five cascode units of 7.2u/0.5u
XM6 outp vbp_cas yp vdda sg13_lv_pmos w=36u l=0.5u ng=5

* PMOS LOADS, FIXED PART AND CMFB PART
* Five bias fingers a side of 0.25u/8u, the reference's own size, so the loads sum exactly to
* the tail with cmfb at vbp_load. Strong inversion keeps their noise small against the pair's.
XM7 yn vbp_load vdda vdda sg13_lv_pmos w=0.5u l=8u ng=2 ; two fingers, 0.2 uA, gm/Id near 7
XM8 yp vbp_load vdda vdda sg13_lv_pmos w=0.5u l=8u ng=2
XM9 yn cmfb vdda vdda sg13_lv_pmos w=0.75u l=8u ng=3 ; three fingers, 0.3 uA
XM10 yp cmfb vdda vdda sg13_lv_pmos w=0.75u l=8u ng=3
XMD3 vdda vdda vdda vdda sg13_lv_pmos w=0.25u l=8u ng=1 ; row-end dummies
XMD4 vdda vdda vdda vdda sg13_lv_pmos w=0.25u l=8u ng=1
.ends ota1

.subckt ota2 inp inn outp outn cmfb vbn_tail vbn_cas vbp_cas vbp_load vdda vssa

* TAIL
* Twenty units, because INT2's time constant at ss, 1.08 V and 70 C needs the gm.
XMT tail vbn_tail vssa vssa sg13_lv_nmos w=160u l=2u ng=20

* INPUT PAIR
XM1 xn inp tail vssa sg13_lv_nmos w=100u l=3u ng=20 ; same density as ota1, so one VICM serves both
XM2 xp inn tail vssa sg13_lv_nmos w=100u l=3u ng=20

* NMOS CASCODES
XM3 outn vbn_cas xn vssa sg13_lv_nmos w=100u l=3u ng=10 ; ten cascode units
XM4 outp vbn_cas xp vssa sg13_lv_nmos w=100u l=3u ng=10

* PMOS CASCODES
XM5 outn vbp_cas yn vdda sg13_lv_pmos w=72u l=0.5u ng=10
XM6 outp vbp_cas yp vdda sg13_lv_pmos w=72u l=0.5u ng=10

* PMOS LOADS, FIXED PART AND CMFB PART
XM7 yn vbp_load vdda vdda sg13_lv_pmos w=1u l=8u ng=4 ; four bias fingers
XM8 yp vbp_load vdda vdda sg13_lv_pmos w=1u l=8u ng=4
XM9 yn cmfb vdda vdda sg13_lv_pmos w=1.5u l=8u ng=6 ; six bias fingers
XM10 yp cmfb vdda vdda sg13_lv_pmos w=1.5u l=8u ng=6
.ends ota2
