Analog supply current in power-down

* PD stays high for the whole run, so its fall lies far beyond the end.
.param pd_fall=1
.include ../spice/kutla_biquad.spice
.include phasegen.inc
.include fixture.inc

* SUPPLY AND INPUTS
VDDA vdda 0 pwl(0 0 5u {vdd})
VSP sigp 0 pwl(0 0 5u {vdd/2})
VSN sign 0 pwl(0 0 5u {vdd/2})

.option method=gear reltol=1e-4
.save i(vdda) i(vcms) v(ibias)

.control
tran 20n 40u 0 100n
if time[length(time) - 1] lt 40u
  echo the transient stopped early and no figure is printed
  quit 1
end

* averages over the last 10 us, 25 us after the supply is up
meas tran vdda_current avg i(vdda) from=30u to=40u
meas tran ibias_level avg v(ibias) from=30u to=40u
meas tran vcm_current avg i(vcms) from=30u to=40u
let pd_current_na = -vdda_current*1e9
let vcm_pd_current_na = -vcm_current*1e9
let ibias_pd_v = ibias_level
echo "pd_current_na = $&pd_current_na"
echo "ibias_pd_v = $&ibias_pd_v"
echo "vcm_pd_current_na = $&vcm_pd_current_na"
.endc
.end
