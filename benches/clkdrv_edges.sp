switch driver edges and phase timing, phasegen in d_cosim

.param pd_fall=2u pd_rise=166u
.include $ROOT/benches/phasegen.inc

* PD ASSERTED AGAIN
* The pad source falls only once, so a current into the pad's 1 kOhm raises PD at the
* end and gives RST its rising edge.
IPDRISE 0 pd pwl(0 0 {pd_rise} 0 {pd_rise+5n} {vddd/1k})

* SUPPLIES
VDRV vdda 0 {vdd}
VWELL well 0 {vdd}
VCM vcm 0 {vdd/2}

* DRIVERS
XDRV phi1_in phi1e_in phi2_in phi2e_in rst_in phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb
+ rst rstb vdda 0 clkdrv

* SWITCH LOADS
* Each line carries 24 transmission gates, the NMOS halves on the true line and the
* PMOS halves on the complement, with their channels at VCM, plus 0.1 pF of wire.
XGPHI1 vcm phi1 vcm 0 sg13_lv_nmos w=12u l=0.5u ng=24
XGPHI1E vcm phi1e vcm 0 sg13_lv_nmos w=12u l=0.5u ng=24
XGPHI2 vcm phi2 vcm 0 sg13_lv_nmos w=12u l=0.5u ng=24
XGPHI2E vcm phi2e vcm 0 sg13_lv_nmos w=12u l=0.5u ng=24
XGRST vcm rst vcm 0 sg13_lv_nmos w=12u l=0.5u ng=24
XGPHI1B vcm phi1b vcm well sg13_lv_pmos w=24u l=0.5u ng=24
XGPHI1EB vcm phi1eb vcm well sg13_lv_pmos w=24u l=0.5u ng=24
XGPHI2B vcm phi2b vcm well sg13_lv_pmos w=24u l=0.5u ng=24
XGPHI2EB vcm phi2eb vcm well sg13_lv_pmos w=24u l=0.5u ng=24
XGRSTB vcm rstb vcm well sg13_lv_pmos w=24u l=0.5u ng=24
XWPHI1 phi1 0 cparasitic c=100f
XWPHI1B phi1b 0 cparasitic c=100f
XWPHI1E phi1e 0 cparasitic c=100f
XWPHI1EB phi1eb 0 cparasitic c=100f
XWPHI2 phi2 0 cparasitic c=100f
XWPHI2B phi2b 0 cparasitic c=100f
XWPHI2E phi2e 0 cparasitic c=100f
XWPHI2EB phi2eb 0 cparasitic c=100f
XWRST rst 0 cparasitic c=100f
XWRSTB rstb 0 cparasitic c=100f

.control
set num_threads=1
save v(phi1) v(phi1b) v(phi1e) v(phi1eb) v(phi2) v(phi2b) v(phi2e) v(phi2eb) v(rst) v(rstb)
+ v(pd) v(vdda) i(vdrv)
tran 10n 170u

* LEVELS
let supply = v(vdda)[0]
let low = 0.1 * supply
let mid = 0.5 * supply
let high = 0.9 * supply

* RESET RELEASE
* A failed measure keeps the value it had, so every one starts at -1 and is checked at the end.
let pd_release = -1
let rst_release = -1
meas tran pd_release when v(pd)=$&mid fall=1
meas tran rst_release when v(rst)=$&mid fall=1 td=$&pd_release
let rst_us = (rst_release - pd_release) * 1e6
let start = rst_release + 1e-6
let checked = min(pd_release, rst_release)

* PHASE TIMING
let phi1_rise = -1
let phi1_rise3 = -1
let phi1_fall = -1
let phi1e_fall = -1
let phi2_rise = -1
let phi2_fall = -1
let phi2e_fall = -1
let phi1_rise2 = -1
meas tran phi1_rise when v(phi1)=$&mid rise=1 td=$&start
meas tran phi1_rise3 when v(phi1)=$&mid rise=3 td=$&start
meas tran phi1_fall when v(phi1)=$&mid fall=1 td=$&phi1_rise
meas tran phi1e_fall when v(phi1e)=$&mid fall=1 td=$&phi1_rise
meas tran phi2_rise when v(phi2)=$&mid rise=1 td=$&phi1_rise
meas tran phi2_fall when v(phi2)=$&mid fall=1 td=$&phi1_rise
meas tran phi2e_fall when v(phi2e)=$&mid fall=1 td=$&phi1_rise
meas tran phi1_rise2 when v(phi1)=$&mid rise=1 td=$&phi2_fall
let checked = min(checked, min(min(min(phi1_rise, phi1_rise3), min(phi1_fall, phi1e_fall)), min(min(phi2_rise, phi2_fall), min(phi2e_fall, phi1_rise2))))
let period_us = (phi1_rise2 - phi1_rise) * 1e6
let phi1_us = (phi1_fall - phi1_rise) * 1e6
let gap_us = min(phi2_rise - phi1_fall, phi1_rise2 - phi2_fall) * 1e6
let early_us = min(phi1_fall - phi1e_fall, phi2_fall - phi2e_fall) * 1e6

* EDGES AND SKEW
* Each line is taken at its first rise and fall after the reset, and RST and RSTB at the release.
let edge = 0
let skew = 0
foreach line phi1 phi1e phi2 phi2e
  let true_up = -1
  let true_down = -1
  let comp_up = -1
  let comp_down = -1
  let true_up_mid = -1
  let true_down_mid = -1
  let comp_up_mid = -1
  let comp_down_mid = -1
  meas tran true_up trig v($line) val=$&low rise=1 td=$&start targ v($line) val=$&high rise=1 td=$&start
  meas tran true_down trig v($line) val=$&high fall=1 td=$&start targ v($line) val=$&low fall=1 td=$&start
  meas tran comp_up trig v({$line}b) val=$&low rise=1 td=$&start targ v({$line}b) val=$&high rise=1 td=$&start
  meas tran comp_down trig v({$line}b) val=$&high fall=1 td=$&start targ v({$line}b) val=$&low fall=1 td=$&start
  meas tran true_up_mid when v($line)=$&mid rise=1 td=$&start
  meas tran true_down_mid when v($line)=$&mid fall=1 td=$&start
  meas tran comp_up_mid when v({$line}b)=$&mid rise=1 td=$&start
  meas tran comp_down_mid when v({$line}b)=$&mid fall=1 td=$&start
  let checked = min(checked, min(min(min(true_up, true_down), min(comp_up, comp_down)), min(min(true_up_mid, true_down_mid), min(comp_up_mid, comp_down_mid))))
  let edge = max(edge, max(max(true_up, true_down), max(comp_up, comp_down)))
  let skew = max(skew, max(abs(true_up_mid - comp_down_mid), abs(true_down_mid - comp_up_mid)))
end
* RST falls at the release and rises when PD is asserted again.
let pd_assert = -1
meas tran pd_assert when v(pd)=$&mid rise=1 td=$&rst_release
let rst_down = -1
let rst_up = -1
let rstb_up = -1
let rstb_down = -1
let rst_up_mid = -1
let rstb_up_mid = -1
let rstb_down_mid = -1
meas tran rst_down trig v(rst) val=$&high fall=1 td=$&pd_release targ v(rst) val=$&low fall=1 td=$&pd_release
meas tran rstb_up trig v(rstb) val=$&low rise=1 td=$&pd_release targ v(rstb) val=$&high rise=1 td=$&pd_release
meas tran rst_up trig v(rst) val=$&low rise=1 td=$&pd_assert targ v(rst) val=$&high rise=1 td=$&pd_assert
meas tran rstb_down trig v(rstb) val=$&high fall=1 td=$&pd_assert targ v(rstb) val=$&low fall=1 td=$&pd_assert
meas tran rstb_up_mid when v(rstb)=$&mid rise=1 td=$&pd_release
meas tran rst_up_mid when v(rst)=$&mid rise=1 td=$&pd_assert
meas tran rstb_down_mid when v(rstb)=$&mid fall=1 td=$&pd_assert
let checked = min(checked, min(pd_assert, min(min(rst_down, rstb_up), min(rst_up, rstb_down))))
let checked = min(checked, min(rstb_up_mid, min(rst_up_mid, rstb_down_mid)))
let edge = max(edge, max(max(rst_down, rstb_up), max(rst_up, rstb_down)))
let skew = max(skew, max(abs(rst_release - rstb_up_mid), abs(rst_up_mid - rstb_down_mid)))
let edge_ns = edge * 1e9
let skew_ns = skew * 1e9

* DRIVER CURRENT OVER TWO PERIODS
meas tran drive_avg avg i(vdrv) from=$&phi1_rise to=$&phi1_rise3
let driver_ua = -drive_avg * 1e6

if checked lt 0
  echo a timing measure failed, so no figure is printed
  quit 1
end
print edge_ns skew_ns period_us phi1_us gap_us early_us rst_us driver_ua
.endc
.end
