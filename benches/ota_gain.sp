OTA gain, gm and noise factor against output level
.include ../spice/ota.spice

* SUPPLIES AND BIAS
* Each OTA has its own supply source, which carries its tail current alone.
VDD vdda 0 {vdd}
VDD1 vdda1 0 {vdd}
VDD2 vdda2 0 {vdd}
VCM vcm 0 {vdd/2}
VPD pd 0 0
VRST rst 0 0
VRSTB rstb 0 {vdd}
IREF 0 ibias 100n
RREF ibias 0 1g ; source impedance of the reference
XBIAS ibias pd rst rstb vbn_tail vbn_cas vbp_cas vbp_load vicm vdda 0 bias
BTEMP tcelsius 0 v=temper

* OTA1 WITH OUTPUT SERVOS
* The differential servo holds vod at the target through a filter of 1e12 s, so at 1 Hz the loop is
* open. Its error is amplified 1000 times, so vod lands on the target whatever the OTA's gain.
XOTA1 inp1 inn1 outp1 outn1 cmfb1 vbn_tail vbn_cas vbp_cas vbp_load vdda1 0 ota1
ECM1 cmfb1 0 vol='min(max(V(vbp_load) + 30*((V(outp1)+V(outn1))/2 - V(vcm)), 0), {vdd})'
EERR1 err1 0 vol='1000*(V(target1) - (V(outp1)-V(outn1)))'
RF1 err1 errf1 1e12
CF1 errf1 0 1
VAC1 vid1 errf1 dc 0 ac 1
EP1 inp1 vicm vid1 0 0.5
EN1 inn1 vicm vid1 0 -0.5
CL1P outp1 0 5p
CL1N outn1 0 5p
CS1 outp1 cs1 1e-15
VS1 cs1 outn1 0

* OTA2 WITH OUTPUT SERVOS
XOTA2 inp2 inn2 outp2 outn2 cmfb2 vbn_tail vbn_cas vbp_cas vbp_load vdda2 0 ota2
ECM2 cmfb2 0 vol='min(max(V(vbp_load) + 30*((V(outp2)+V(outn2))/2 - V(vcm)), 0), {vdd})'
EERR2 err2 0 vol='1000*(V(target2) - (V(outp2)-V(outn2)))'
RF2 err2 errf2 1e12
CF2 errf2 0 1
VAC2 vid2 errf2 dc 0 ac 0
EP2 inp2 vicm vid2 0 0.5
EN2 inn2 vicm vid2 0 -0.5
CL2P outp2 0 5p
CL2N outn2 0 5p
CS2 outp2 cs2 1e-15
VS2 cs2 outn2 0

VTARGET1 target1 0 0
VTARGET2 target2 0 0

.include swing.inc
.include bias_hold.inc

.nodeset v(ibias)=0.2 v(xbias.ibias)=0.2 v(vbn_tail)=0.2 v(vbn_cas)=0.45 v(vbp_load)={vdd-0.6} v(vbp_cas)={vdd-0.6}
+ v(vicm)=0.3 v(outp1)={vdd/2} v(outn1)={vdd/2} v(outp2)={vdd/2} v(outn2)={vdd/2}
.options method=gear reltol=1e-4

.control
* OPERATING POINTS
* Each level's operating point, both OTAs at once, must have the bias cell agree with its holds
* and the outputs at their targets, or the run ends with an error and prints no figure. Each
* later op and ac at a level solves the same circuit from the same start, so this check stands
* for them.
foreach end -1 0 1
  let level1 = $end * $swing1
  let level2 = $end * $swing2
  alter vtarget1 dc=$&level1
  alter vtarget2 dc=$&level2
  op
  let hold_na = 1e9 * (abs(i(vhbl)) + abs(i(vhbc)) + abs(i(vhpt)) + abs(i(vhpc)) + abs(i(vhic)))
  let off_mv = 1e3 * (abs(v(outp1) - v(outn1) - v(target1)) + abs(v(outp2) - v(outn2) - v(target2)))
  let cm_mv = 1e3 * (abs(v(outp1) + v(outn1) - 2*v(vcm)) + abs(v(outp2) + v(outn2) - 2*v(vcm))) / 2
  if (hold_na > 1) | (off_mv > 1) | (cm_mv > 5)
    echo "error: operating point at level $end off: $&hold_na nA in the bias holds, differential outputs $&off_mv mV and common mode $&cm_mv mV from their levels"
    quit 1
  end
end
setplot const

* DC GAIN AT 1 HZ
* outputs at VCM and at each OTA's full-scale swing (swing.inc) either side of it
foreach ota 1 2
  if $ota = 1
    alter vac1 ac=1
    alter vac2 ac=0
  else
    alter vac1 ac=0
    alter vac2 ac=1
  end
  let adb = vector(3)
  let index = 0
  foreach end -1 0 1
    let level1 = $end * $swing1
    let level2 = $end * $swing2
    alter vtarget1 dc=$&level1
    alter vtarget2 dc=$&level2
    ac lin 1 1 1
    let adb[index] = db(mag(v(outp$ota)-v(outn$ota)))
    let index = index + 1
  end
  let a0_mid_db = adb[1]
  let a0_swing_db = min(adb[0], adb[2])
  let a0_low_db = adb[0]
  let a0_high_db = adb[2]
  echo "ota{$ota}_a0_mid_db = $&a0_mid_db"
  echo "ota{$ota}_a0_low_db = $&a0_low_db"
  echo "ota{$ota}_a0_high_db = $&a0_high_db"
  echo "ota{$ota}_a0_swing_db = $&a0_swing_db"
end

* SATURATION MARGINS
* Vds minus Vdsat in mV at each swing end. Each device figure is the worse of its pair; the
* end sums add the devices of one output's stack, bottom (tail, input, NMOS cascode) and top
* (PMOS cascode, worse load part), and keep the worse output and swing end.
set overall = 1
foreach ota 1 2
  set worst = 1
  set bottom_sum = 1
  set top_sum = 1
  foreach end -1 1
    let level1 = $end * $swing1
    let level2 = $end * $swing2
    alter vtarget1 dc=$&level1
    alter vtarget2 dc=$&level2
    if $end < 0
      set side = low
    else
      set side = high
    end
    op
    let tail = @n.xota{$ota}.xmt.nsg13_lv_nmos[vds] - @n.xota{$ota}.xmt.nsg13_lv_nmos[vdss]
    let pair_n = @n.xota{$ota}.xm1.nsg13_lv_nmos[vds] - @n.xota{$ota}.xm1.nsg13_lv_nmos[vdss]
    let pair_p = @n.xota{$ota}.xm2.nsg13_lv_nmos[vds] - @n.xota{$ota}.xm2.nsg13_lv_nmos[vdss]
    let ncas_n = @n.xota{$ota}.xm3.nsg13_lv_nmos[vds] - @n.xota{$ota}.xm3.nsg13_lv_nmos[vdss]
    let ncas_p = @n.xota{$ota}.xm4.nsg13_lv_nmos[vds] - @n.xota{$ota}.xm4.nsg13_lv_nmos[vdss]
    let pcas_n = @n.xota{$ota}.xm5.nsg13_lv_pmos[vds] - @n.xota{$ota}.xm5.nsg13_lv_pmos[vdss]
    let pcas_p = @n.xota{$ota}.xm6.nsg13_lv_pmos[vds] - @n.xota{$ota}.xm6.nsg13_lv_pmos[vdss]
    let load_n = min(@n.xota{$ota}.xm7.nsg13_lv_pmos[vds] - @n.xota{$ota}.xm7.nsg13_lv_pmos[vdss], @n.xota{$ota}.xm9.nsg13_lv_pmos[vds] - @n.xota{$ota}.xm9.nsg13_lv_pmos[vdss])
    let load_p = min(@n.xota{$ota}.xm8.nsg13_lv_pmos[vds] - @n.xota{$ota}.xm8.nsg13_lv_pmos[vdss], @n.xota{$ota}.xm10.nsg13_lv_pmos[vds] - @n.xota{$ota}.xm10.nsg13_lv_pmos[vdss])
    let pair = min(pair_n, pair_p)
    let ncas = min(ncas_n, ncas_p)
    let pcas = min(pcas_n, pcas_p)
    let load = min(load_n, load_p)
    let end_worst = min($worst, min(min(tail, pair), min(ncas, min(pcas, load))))
    let end_bottom = min($bottom_sum, min(tail + pair_n + ncas_n, tail + pair_p + ncas_p))
    let end_top = min($top_sum, min(pcas_n + load_n, pcas_p + load_p))
    set worst = "$&end_worst"
    set bottom_sum = "$&end_bottom"
    set top_sum = "$&end_top"
    let tail_mv = tail * 1e3
    let pair_mv = pair * 1e3
    let ncas_mv = ncas * 1e3
    let pcas_mv = pcas * 1e3
    let load_mv = load * 1e3
    echo "ota{$ota}_{$side}_tail_mv = $&tail_mv"
    echo "ota{$ota}_{$side}_pair_mv = $&pair_mv"
    echo "ota{$ota}_{$side}_ncas_mv = $&ncas_mv"
    echo "ota{$ota}_{$side}_pcas_mv = $&pcas_mv"
    echo "ota{$ota}_{$side}_load_mv = $&load_mv"
  end
  let worst_mv = $worst * 1e3
  let bottom_mv = $bottom_sum * 1e3
  let top_mv = $top_sum * 1e3
  echo "ota{$ota}_margin_mv = $&worst_mv"
  echo "ota{$ota}_bottom_sum_mv = $&bottom_mv"
  echo "ota{$ota}_top_sum_mv = $&top_mv"
  let both = min($overall, $worst)
  set overall = "$&both"
end
let overall_mv = $overall * 1e3
echo "ota_margin_mv = $&overall_mv"

* gm from the short-circuit current at VCM, with a 1 F short across the outputs
alter vtarget1 dc=0
alter vtarget2 dc=0
alter cs1 c=1
alter cs2 c=1
alter vac1 ac=1
alter vac2 ac=1
ac lin 1 1 1
let gm1_us = 2*mag(i(vs1))*1e6
let gm2_us = 2*mag(i(vs2))*1e6
echo "ota1_gm_us = $&gm1_us"
echo "ota2_gm_us = $&gm2_us"

* tail currents and temperature at the mid-swing bias point
alter cs1 c=1e-15
alter cs2 c=1e-15
op
let tail1_ua = -i(vdd1)*1e6
let tail2_ua = -i(vdd2)*1e6
let bias_ua = -i(vdd)*1e6
let tkelvin = v(tcelsius) + 273.15
let vicm_v = v(vicm)
echo "ota1_tail_ua = $&tail1_ua"
echo "ota2_tail_ua = $&tail2_ua"
echo "bias_ua = $&bias_ua"
echo "vicm_v = $&vicm_v"
echo "temperature_k = $&tkelvin"

* NOISE SWEEPS
* The post fits white plus 1/f noise to each input-referred sweep and prints n_f from it.
set wr_singlescale
set wr_vecnames
alter vac1 ac=1
alter vac2 ac=0
noise v(outp1,outn1) vac1 dec 10 1 1meg
setplot previous
wrdata ota1_noise.dat inoise_spectrum
alter vac1 ac=0
alter vac2 ac=1
noise v(outp2,outn2) vac2 dec 10 1 1meg
setplot previous
wrdata ota2_noise.dat inoise_spectrum
.endc
.end
