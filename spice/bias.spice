.subckt bias ibias_pin pd rst rstb vbn_tail vbn_cas vbp_cas vbp_load vicm vdda vssa

* POWER-DOWN CONTROL
XPDP pdb pd vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1
XPDN pdb pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1

* PIN SWITCH
* Opens in power-down, so the pin can sit at VDDA while the reference below is parked at VSSA.
XN0E ibias_pin pdb ibias vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum L leaks least across VDDA
XP0E ibias_pin pd ibias vdda sg13_lv_pmos w=0.3u l=0.13u ng=1

* VBN_TAIL, IBIAS INTO ONE TAIL UNIT AT THE OTA TAIL'S OWN VDS
* The input replica XN0I holds n0 at the OTA tail node's level, so the tail unit copies IBIAS
* exactly into every OTA tail unit. A plain diode would sit at its own Vgs, down to 0.04 V at ff
* and 70 C, and the tail's DIBL then left the OTA tails 16 % short at ss and 0 C. The follower XF
* lifts the pin above the tail's gate by its own Vgs, so XN0I stays saturated.
XN0I ibias vicm_ref n0 vssa sg13_lv_nmos w=10u l=3u ng=2 ; OTA input density, 10 nA/um
XN0 n0 vbn_int vssa vssa sg13_lv_nmos w=8u l=2u ng=1 ; one tail unit
XF vdda ibias vbn_int vssa sg13_lv_nmos w=0.3u l=48u ng=1 ; long for Vgs, XN0I 36 mV above saturation at ff and 70 C
XF2 vbn_int vbn_int vssa vssa sg13_lv_nmos w=4u l=2u ng=1 ; the follower's load, half a tail unit, 23 nA at its low Vds
XN0S vbn_int pdb vbn_tail vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
XCT vbn_tail vssa cap_cmim w=25u l=25u

* VBP_CAS, SELF-CASCODE DIODE ON A LOAD REPLICA
* p1 sits a load's Vdsat plus a few mV below VDDA, so the PMOS cascodes leave the loads that
* much and keep the rest of the top of the stack.
XN1S vbp_cas pdb n1 vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 ; takes the parked VDDA, which leaked 5 nA through a 1u/2u tail unit at ff and 70 C
XN1 n1 vbn_tail vssa vssa sg13_lv_nmos w=8u l=2u ng=1
XP1C vbp_cas vbp_cas p1 vdda sg13_lv_pmos w=7.2u l=0.5u ng=1 ; one OTA PMOS cascode finger
XP1A p1 vbp_cas vdda vdda sg13_lv_pmos w=1u l=14.35u ng=1

* PMOS CURRENTS FOR THE NMOS REPLICAS
* Copies of the self-cascode diode above, so no branch of the cell feeds itself and the cell
* starts from IBIAS alone.
XP3A p3 vbp_cas vdda vdda sg13_lv_pmos w=1u l=14.35u ng=1
XP3C vicm_ref vbp_cas p3 vdda sg13_lv_pmos w=7.2u l=0.5u ng=1
XP4A p4 vbp_cas vdda vdda sg13_lv_pmos w=1u l=14.35u ng=1
XP4C vbn_cas vbp_cas p4 vdda sg13_lv_pmos w=7.2u l=0.5u ng=1

* VICM, SELF-CASCODE DIODE ON THE TAIL AND INPUT REPLICA
* m3 is the replica of the OTA tail node. XN3A carries this branch and the VBN_CAS branch, so
* the input pair's drain level hangs from the tail level and not from VSSA.
XN3I vicm_ref vicm_ref m3 vssa sg13_lv_nmos w=10u l=3u ng=2 ; OTA input density, 10 nA/um
XN3A m3 vicm_ref vssa vssa sg13_lv_nmos w=1.98u l=5.5u ng=1 ; tail Vdsat plus a few mV, two branches

* VBN_CAS, SELF-CASCODE DIODE ON THE TAIL REPLICA
XN4C vbn_cas vbn_cas m4 vssa sg13_lv_nmos w=10u l=3u ng=1 ; one OTA NMOS cascode finger
XN4A m4 vbn_cas m3 vssa sg13_lv_nmos w=1.72u l=10.5u ng=1 ; input-pair Vdsat plus a few mV

* VBP_LOAD, REPLICA OF ONE OTA HALF AT MID SWING
* Tail unit, input device, both cascodes and one load finger, each at the OTA's own density and
* level, so the load fingers of an OTA carry exactly its tail current when its CMFB node sits
* at vbp_load.
XN2 n2 vbn_tail vssa vssa sg13_lv_nmos w=8u l=2u ng=1
XN2I c2 vicm_ref n2 vssa sg13_lv_nmos w=10u l=3u ng=2
XN2C d2 vbn_cas c2 vssa sg13_lv_nmos w=10u l=3u ng=1
XN2S vbp_load pdb d2 vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 ; the parked vbp_load across the stack leaks 13 nA at ff and 70 C
XP2C vbp_load vbp_cas p2 vdda sg13_lv_pmos w=7.2u l=0.5u ng=1
XP2 p2 vbp_load vdda vdda sg13_lv_pmos w=0.25u l=8u ng=1
XCL vbp_load vdda cap_cmim w=25u l=25u ; 0.9 pF against the CMFB refresh kicks

* POWER-DOWN PARKING
XQ0 ibias pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
* XQ7 and XQ8 hold the pin at VDDA, where the reference has no headroom left. They are stacked
* because a single one adds 0.65 nA of leakage to the reference at fast when running.
XQ7 ibias_pin pdb q7 vdda sg13_lv_pmos w=0.3u l=0.13u ng=1
XQ8 q7 pdb vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1
XQ1 vbn_tail pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
XQ2 vbn_cas pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
XQ3 vbp_load pdb vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1
XQ4 vbp_cas pdb vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1
XQ5 vicm_ref pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
XQ6 vicm pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1

* VICM OUTPUT
* The replica drives vicm outside RST. During RST the buffer below charges it instead.
XT1 vicm_ref rstb vicm vssa sg13_lv_nmos w=0.5u l=0.5u ng=1
XT2 vicm_ref rst vicm vdda sg13_lv_pmos w=1u l=0.5u ng=1
XCV vicm vssa cap_cmim w=37u l=37u ; 2 pF decoupling

* RST BUFFER BIAS
* Two tail units into a PMOS diode, only while RST is high; outside RST bt sits at VDDA.
XE1 bt rst be0 vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
XE0 be0 pdb be vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 ; RST is high in power-down too
XE2 be vbn_tail vssa vssa sg13_lv_nmos w=16u l=2u ng=2 ; two tail units
XE3 bt bt vdda vdda sg13_lv_pmos w=4u l=1u ng=1
XE4 bt rst vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1

* RST BUFFER, UNITY-GAIN FOLLOWER
* A PMOS pair, because VICM sits only 0.2 to 0.35 V above VSSA. Short-L switches in series cut
* the tail off outside RST and in power-down.
XB0 bs0 bt vdda vdda sg13_lv_pmos w=40u l=1u ng=10 ; ten times the diode, 2 uA
XB5 bs1 pd bs0 vdda sg13_lv_pmos w=1u l=0.13u ng=1
XB6 bs rstb bs1 vdda sg13_lv_pmos w=1u l=0.13u ng=1
XB1 bm vicm_ref bs vdda sg13_lv_pmos w=8u l=1u ng=2
XB2 vicm vicm bs vdda sg13_lv_pmos w=8u l=1u ng=2
XB3 bm bm vssa vssa sg13_lv_nmos w=4u l=2u ng=2
XB4 vicm bm vssa vssa sg13_lv_nmos w=4u l=2u ng=2
.ends bias
