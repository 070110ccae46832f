.subckt cmfb outp outn cmfb vcm vbn_load pa pab pb pbb rst rstb vdda vssa

* SENSE CAPACITORS
XCCP outp cmfb cap_cmim w=11.5u l=11.5u ; 0.2 pF, small against the several pF on each output
XCCN outn cmfb cap_cmim w=11.5u l=11.5u

* REFRESHED CAPACITORS
XCSP sp scp cap_cmim w=11.5u l=11.5u ; equal to Cc, so the CM error halves each refresh
XCSN sn scn cap_cmim w=11.5u l=11.5u

* PA, IN PARALLEL WITH CC
XN1 outp pa sp vssa sg13_lv_nmos w=0.3u l=0.5u ng=1
XP1 outp pab sp vdda sg13_lv_pmos w=0.6u l=0.5u ng=1
XN2 outn pa sn vssa sg13_lv_nmos w=0.3u l=0.5u ng=1
XP2 outn pab sn vdda sg13_lv_pmos w=0.6u l=0.5u ng=1
XN3 cmfb pa scp vssa sg13_lv_nmos w=0.3u l=0.5u ng=1 ; small, to keep charge injection off the CMFB node
XP3 cmfb pab scp vdda sg13_lv_pmos w=0.6u l=0.5u ng=1
XN4 cmfb pa scn vssa sg13_lv_nmos w=0.3u l=0.5u ng=1
XP4 cmfb pab scn vdda sg13_lv_pmos w=0.6u l=0.5u ng=1

* PB, REFRESH TO VCM AND VBN_LOAD
XN5 vcm pb sp vssa sg13_lv_nmos w=0.3u l=0.5u ng=1
XP5 vcm pbb sp vdda sg13_lv_pmos w=0.6u l=0.5u ng=1
XN6 vcm pb sn vssa sg13_lv_nmos w=0.3u l=0.5u ng=1
XP6 vcm pbb sn vdda sg13_lv_pmos w=0.6u l=0.5u ng=1
XN7 vbn_load pb scp vssa sg13_lv_nmos w=0.3u l=0.5u ng=1
XP7 vbn_load pbb scp vdda sg13_lv_pmos w=0.6u l=0.5u ng=1
XN8 vbn_load pb scn vssa sg13_lv_nmos w=0.3u l=0.5u ng=1
XP8 vbn_load pbb scn vdda sg13_lv_pmos w=0.6u l=0.5u ng=1

* RESET
* Tying the node to vbn_load while the outputs sit at VCM leaves Cc charged for the first period after wake-up.
XN9 cmfb rst vbn_load vssa sg13_lv_nmos w=0.3u l=0.5u ng=1
XP9 cmfb rstb vbn_load vdda sg13_lv_pmos w=0.6u l=0.5u ng=1
.ends cmfb
