.subckt ota1 inp inn outp outn cmfb vbp_tail vbp_cas vbn_cas vbn_load vdda vssa

* TAIL
XMT tail vbp_tail vdda vdda sg13_lv_pmos w=80u l=2u ng=10 ; ten bias units of 8u/2u at 0.1 uA, near weak inversion for a low Vdsat

* INPUT PAIR
* inn drives outp, so outp rises with inp
XM1 xn inp tail tail sg13_lv_pmos w=50u l=2.5u ng=10 ; 10 nA/um, weak inversion, 125 um2 for flicker
XM2 xp inn tail tail sg13_lv_pmos w=50u l=2.5u ng=10
XMD1 tail tail tail tail sg13_lv_pmos w=5u l=2.5u ng=1 ; row-end dummies, in the pair's well
XMD2 tail tail tail tail sg13_lv_pmos w=5u l=2.5u ng=1

* PMOS CASCODES
* Cascodes and tail sit near weak inversion, where Vdsat is close to 4 kT/q, because the
* top of the stack has only 390 mV at 1.08 V and full swing. Their fingers equal the bias
* replicas' fingers, so the replicas track them over process and temperature.
XM3 outn vbp_cas xn vdda sg13_lv_pmos w=18u l=0.5u ng=5 ; five cascode units of 3.6u/0.5u
XM4 outp vbp_cas xp vdda sg13_lv_pmos w=18u l=0.5u ng=5

* NMOS CASCODES
XM5 outn vbn_cas yn vssa sg13_lv_nmos w=13.3u l=1.5u ng=5 ; five cascode units of 2.66u/1.5u
XM6 outp vbn_cas yp vssa sg13_lv_nmos w=13.3u l=1.5u ng=5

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
* Twenty units, because INT2's time constant at ss, 1.08 V and 70 C needs the gm.
XMT tail vbp_tail vdda vdda sg13_lv_pmos w=160u l=2u ng=20

* INPUT PAIR
XM1 xn inp tail tail sg13_lv_pmos w=100u l=2.5u ng=20 ; same density as ota1, so one VICM serves both
XM2 xp inn tail tail sg13_lv_pmos w=100u l=2.5u ng=20

* PMOS CASCODES
XM3 outn vbp_cas xn vdda sg13_lv_pmos w=36u l=0.5u ng=10 ; ten cascode units
XM4 outp vbp_cas xp vdda sg13_lv_pmos w=36u l=0.5u ng=10

* NMOS CASCODES
XM5 outn vbn_cas yn vssa sg13_lv_nmos w=26.6u l=1.5u ng=10
XM6 outp vbn_cas yp vssa sg13_lv_nmos w=26.6u l=1.5u ng=10

* NMOS LOADS, FIXED PART AND CMFB PART
XM7 yn vbn_load vssa vssa sg13_lv_nmos w=1u l=16u ng=4 ; four bias fingers
XM8 yp vbn_load vssa vssa sg13_lv_nmos w=1u l=16u ng=4
XM9 yn cmfb vssa vssa sg13_lv_nmos w=1.5u l=16u ng=6 ; six bias fingers
XM10 yp cmfb vssa vssa sg13_lv_nmos w=1.5u l=16u ng=6
.ends ota2
