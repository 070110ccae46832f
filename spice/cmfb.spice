.subckt cmfb outp outn cmfb vcm vbp_load pa pab pb pbb rst rstb vdda vssa

* SENSE CAPACITORS
* Two units each, so the channel charge left on the node moves the output common mode half as far.
XCCP1 outp cmfb cap_cmim w=11.5u l=11.5u
XCCP2 outp cmfb cap_cmim w=11.5u l=11.5u
XCCN1 outn cmfb cap_cmim w=11.5u l=11.5u
XCCN2 outn cmfb cap_cmim w=11.5u l=11.5u

* REFRESHED CAPACITORS
XCSP1 sp scp cap_cmim w=11.5u l=11.5u ; equal to Cc, so the CM error halves each refresh
XCSP2 sp scp cap_cmim w=11.5u l=11.5u
XCSN1 sn scn cap_cmim w=11.5u l=11.5u
XCSN2 sn scn cap_cmim w=11.5u l=11.5u

* PA, CS IN PARALLEL WITH CC
* The lower plates sit near vbp_load, one load VSG below VDDA, where an NMOS switch gets that
* same VSG as its drive at every corner and a PMOS only VDDA minus it, so those switches are
* single NMOS devices, and Cc and Cs are two units each to keep their charge small. Half-size
* dummies on the held node were tried and over-cancelled (doc/notes/cmfb_offset.rst).
XN1 outp pa sp vssa sg13_lv_nmos w=0.3u l=0.5u ng=1
XP1 outp pab sp vdda sg13_lv_pmos w=0.6u l=0.5u ng=1
XN2 outn pa sn vssa sg13_lv_nmos w=0.3u l=0.5u ng=1
XP2 outn pab sn vdda sg13_lv_pmos w=0.6u l=0.5u ng=1
XN3 cmfb pa scp vssa sg13_lv_nmos w=0.3u l=0.5u ng=1
XN4 cmfb pa scn vssa sg13_lv_nmos w=0.3u l=0.5u ng=1

* PB, REFRESH TO VCM AND VBP_LOAD
XN5 vcm pb sp vssa sg13_lv_nmos w=0.3u l=0.5u ng=1
XP5 vcm pbb sp vdda sg13_lv_pmos w=0.6u l=0.5u ng=1
XN6 vcm pb sn vssa sg13_lv_nmos w=0.3u l=0.5u ng=1
XP6 vcm pbb sn vdda sg13_lv_pmos w=0.6u l=0.5u ng=1
XN7 vbp_load pb scp vssa sg13_lv_nmos w=0.3u l=0.5u ng=1
XN8 vbp_load pb scn vssa sg13_lv_nmos w=0.3u l=0.5u ng=1

* RESET
* Tying the node to vbp_load while the outputs sit at VCM leaves Cc charged for the first period after wake-up.
XN9 cmfb rst vbp_load vssa sg13_lv_nmos w=0.3u l=0.5u ng=1
.ends cmfb
