.subckt bias ibias_pin pd rst rstb vbp_tail vbp_cas vbn_cas vbn_load vicm vdda vssa

* POWER-DOWN CONTROL
XPDP pdb pd vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1
XPDN pdb pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1

* PIN SWITCH
* Opens in power-down, so the pin can sit at VDDA while the mirror below is parked at VSSA. The
* PMOS half carries the reference while the diode climbs past 0.55 V during start-up, where the
* NMOS half alone left the pin above VDDA at slow.
XN0E ibias_pin pdb ibias vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum L leaks least across VDDA
XP0E ibias_pin pd ibias vdda sg13_lv_pmos w=0.3u l=0.13u ng=1

* IBIAS INPUT, LV CASCODE AT THE OTA LOAD DENSITY
XN0C ibias vbn_cas n0 vssa sg13_lv_nmos w=2.66u l=1.5u ng=1 ; one OTA NMOS cascode finger
XN0 n0 ibias vssa vssa sg13_lv_nmos w=0.25u l=16u ng=1 ; one OTA load finger, 400 nA/um
XN0S ibias pdb vbn_load vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
XCL vbn_load vssa cap_cmim w=25u l=25u ; 0.9 pF against the CMFB refresh kicks

* VBN_CAS, SELF-CASCODE DIODE FED FROM THE PMOS SIDE
XP1 p1 vbp_tail vdda vdda sg13_lv_pmos w=8u l=2u ng=1
XP1C vbn_cas vbp_cas p1 vdda sg13_lv_pmos w=3.6u l=0.5u ng=1
XN1C vbn_cas vbn_cas m1 vssa sg13_lv_nmos w=2.66u l=1.5u ng=1
XN1A m1 vbn_cas vssa vssa sg13_lv_nmos w=0.25u l=24.7u ng=1 ; balances the NMOS load at ff, 1.08 V, 0 C (5.1 mV) against the NMOS cascode at ss, 1.08 V, 70 C (5.4 mV)

* VBP_TAIL, REPLICA OF THE TAIL AND ONE INPUT DEVICE
XN2 n2 vbn_load vssa vssa sg13_lv_nmos w=0.25u l=16u ng=1
XN2C vbp_tail vbn_cas n2 vssa sg13_lv_nmos w=2.66u l=1.5u ng=1
XP2I vbp_tail vicm_ref r2 r2 sg13_lv_pmos w=10u l=2.5u ng=2 ; OTA input density, 10 nA/um
XP2 r2 vbp_tail vdda vdda sg13_lv_pmos w=8u l=2u ng=1 ; one tail unit
XCT vbp_tail vdda cap_cmim w=25u l=25u

* VICM, SELF-CASCODE DIODE
* m3 is the replica of the OTA tail node. XP3A carries this branch and the VBP_CAS branch
* below, so the input pair's drain level hangs from the tail level and not from VDDA.
* At 1.08 V and full swing the top of each OTA stack has 390 mV, and tail, pair and
* cascode need about 360 mV of it at 70 C, so XP3A and XP4A give the tail and the pair
* about 10 mV above saturation and leave the rest to the cascode.
XN3 n3 vbn_load vssa vssa sg13_lv_nmos w=0.25u l=16u ng=1
XN3C vicm_ref vbn_cas n3 vssa sg13_lv_nmos w=2.66u l=1.5u ng=1
XP3I vicm_ref vicm_ref m3 m3 sg13_lv_pmos w=10u l=2.5u ng=2
XP3A m3 vicm_ref vdda vdda sg13_lv_pmos w=4.35u l=8u ng=2 ; tail Vdsat plus 10 mV at slow, 0 to 70 C, two branches

* VBP_CAS, SELF-CASCODE DIODE ON THE TAIL REPLICA
XN4 n4 vbn_load vssa vssa sg13_lv_nmos w=0.25u l=16u ng=1
XN4C vbp_cas vbn_cas n4 vssa sg13_lv_nmos w=2.66u l=1.5u ng=1
XP4C vbp_cas vbp_cas m4 vdda sg13_lv_pmos w=3.6u l=0.5u ng=1 ; one OTA PMOS cascode finger
XP4A m4 vbp_cas m3 vdda sg13_lv_pmos w=1.62u l=8u ng=1 ; input-pair Vdsat plus 11 mV at slow, 0 to 70 C

* START-UP
* Conducts only while vbn_cas is below the input diode; short L keeps its threshold high, so it is off once running.
XS vbp_tail ibias vbn_cas vssa sg13_lv_nmos w=0.3u l=0.13u ng=1

* POWER-DOWN PARKING
XQ0 ibias pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
* XQ7 and XQ8 hold the pin at VDDA, where the reference has no headroom left. They are stacked
* because a single one adds 0.65 nA of leakage to the reference at fast when running.
XQ7 ibias_pin pdb q7 vdda sg13_lv_pmos w=0.3u l=0.13u ng=1
XQ8 q7 pdb vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1
XQ1 vbn_load pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
XQ2 vbn_cas pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
XQ3 vbp_tail pdb vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1
XQ4 vbp_cas pdb vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1
XQ5 vicm_ref pdb vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1
XQ6 vicm pdb vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1

* VICM OUTPUT
* The replica drives vicm outside RST. During RST the buffer below charges it instead.
XT1 vicm_ref rstb vicm vssa sg13_lv_nmos w=0.5u l=0.5u ng=1
XT2 vicm_ref rst vicm vdda sg13_lv_pmos w=1u l=0.5u ng=1
XCV vicm vssa cap_cmim w=37u l=37u ; 2 pF decoupling

* RST BUFFER ENABLE
* No pull-down on the tail gate, because one would briefly short vbn_load as RST falls. The series
* switches below already stop the current.
XE1 vbn_load rst bt vssa sg13_lv_nmos w=0.3u l=0.5u ng=1
XE2 vbn_load rstb bt vdda sg13_lv_pmos w=0.6u l=0.5u ng=1
XE4 bm rst vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1

* RST BUFFER, UNITY-GAIN FOLLOWER
* Short-L switches in series cut the tail off, because its long channel leaks tens of nA at
* Vgs = 0 when fast and hot.
XB0 bs0 bt vssa vssa sg13_lv_nmos w=5u l=16u ng=20 ; 20 units, 2 uA
XB5 bs1 pdb bs0 vssa sg13_lv_nmos w=1u l=0.13u ng=1
XB6 bs rst bs1 vssa sg13_lv_nmos w=1u l=0.13u ng=1
XB1 bm vicm_ref bs vssa sg13_lv_nmos w=8u l=1u ng=2
XB2 vicm vicm bs vssa sg13_lv_nmos w=8u l=1u ng=2
XB3 bm bm vdda vdda sg13_lv_pmos w=4u l=1u ng=2
XB4 vicm bm vdda vdda sg13_lv_pmos w=4u l=1u ng=2
.ends bias
