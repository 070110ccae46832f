* OTA, SWITCH AND COMMON-MODE FEEDBACK, CUT DOWN FOR THE NETLIST TESTS

.subckt ota1 inp inn outp outn cmfb vbp_tail vbp_cas vbn_cas vbn_load vdda vssa
XMT tail vbp_tail vdda vdda sg13_lv_pmos w=10u l=4u ng=10 ; tail
XM1 xn inp tail tail sg13_lv_pmos w=50u l=2.5u ng=10
XM2 xp inn tail tail sg13_lv_pmos w=50u l=2.5u ng=10
XM3 outn vbp_cas xn vdda sg13_lv_pmos
+ w=4.5u l=1u ng=2
XM4 outp vbp_cas xp vdda sg13_lv_pmos w=4.5u l=1u ng=2
XM7 outn vbn_load vssa vssa sg13_lv_nmos w=0.5u l=16u ng=2
XM8 outp vbn_load vssa vssa sg13_lv_nmos w=0.5u l=16u ng=2
XM9 outn cmfb vssa vssa sg13_lv_nmos w=0.75u l=16u ng=3
XM10 outp cmfb vssa vssa sg13_lv_nmos w=0.75u l=16u ng=3
.ends ota1

.subckt ota2 inp inn outp outn cmfb vbp_tail vbp_cas vbn_cas vbn_load vdda vssa
XMT tail vbp_tail vdda vdda sg13_lv_pmos w=18u l=4u ng=18
XM1 xn inp tail tail sg13_lv_pmos w=90u l=2.5u ng=18
XM2 xp inn tail tail sg13_lv_pmos w=90u l=2.5u ng=18
XM3 outn vbp_cas xn vdda sg13_lv_pmos w=8.1u l=1u ng=2
XM4 outp vbp_cas xp vdda sg13_lv_pmos w=8.1u l=1u ng=2
XM7 outn vbn_load vssa vssa sg13_lv_nmos w=1u l=16u ng=4
XM8 outp vbn_load vssa vssa sg13_lv_nmos w=1u l=16u ng=4
.ends ota2

.subckt tgate a b en enb vdda vssa
XMN a en b vssa sg13_lv_nmos w=1u l=0.5u
XMP a enb b vdda sg13_lv_pmos w=2u l=0.5u
.ends tgate

* Its sense capacitors are cap_cmim units too, on other nets.
.subckt cmfb outp outn cmfb vcm vbn_load pa pab rst vdda vssa
XCCP outp cmfb cap_cmim w=11.5u l=11.5u
XCCN outn cmfb cap_cmim w=11.5u l=11.5u
XCS sp vbn_load cap_cmim w=11.5u l=11.5u
XN1 vcm pa sp vssa sg13_lv_nmos w=0.3u l=0.5u ng=1
XP1 vcm pab sp vdda sg13_lv_pmos w=0.6u l=0.5u ng=1
XN9 cmfb rst vbn_load vssa sg13_lv_nmos w=0.3u l=0.5u ng=1
.ends cmfb
