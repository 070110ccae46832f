start-up from zero current, through RST and two periods beyond

.param pd_fall=20u
.param cmfb_start=0
.param supply_start=0
.include ../spice/kutla_biquad.spice
.include phasegen.inc
.include fixture.inc

VDDA vdda 0 pwl(0 {supply_start} 5u {vdd})
VSP sigp 0 {vdd/2}
VSN sign 0 {vdd/2}

* The CMFB nodes start at a rail, as after a long power-down.
.ic v(xdut.xint1.cmfb)={cmfb_start} v(xdut.xint2.cmfb)={cmfb_start}

.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(pd) v(xdut.p1) v(xdut.p2) v(xdut.r) v(xdut.vicm) v(vcm)
save v(xdut.xint1.inp) v(xdut.xint1.inn) v(xdut.v1p) v(xdut.v1n)
save v(xdut.xint2.inp) v(xdut.xint2.inn) v(voutp) v(voutn)
save @n.xdut.xint1.xota.xmt.nsg13_lv_pmos[ids] @n.xdut.xint2.xota.xmt.nsg13_lv_pmos[ids]

* ramp from zero, CMFB nodes at VSSA
tran 50n 160u 0 200n
let pd = v(pd)
let phi1 = v(xdut.p1)
let phi2 = v(xdut.p2)
let rst = v(xdut.r)
let vicm = v(xdut.vicm)
let vcm = v(vcm)
let in1p = v(xdut.xint1.inp)
let in1n = v(xdut.xint1.inn)
let out1p = v(xdut.v1p)
let out1n = v(xdut.v1n)
let in2p = v(xdut.xint2.inp)
let in2n = v(xdut.xint2.inn)
let out2p = v(voutp)
let out2n = v(voutn)
let tail1 = abs(@n.xdut.xint1.xota.xmt.nsg13_lv_pmos[ids])
let tail2 = abs(@n.xdut.xint2.xota.xmt.nsg13_lv_pmos[ids])
wrdata startup_low.dat pd phi1 phi2 rst vicm vcm in1p in1n out1p out1n in2p in2n out2p out2n tail1 tail2

* supply already up, CMFB nodes at VDDA
alterparam supply_start={vdd}
alterparam cmfb_start={vdd}
reset
tran 50n 160u 0 200n
let pd = v(pd)
let phi1 = v(xdut.p1)
let phi2 = v(xdut.p2)
let rst = v(xdut.r)
let vicm = v(xdut.vicm)
let vcm = v(vcm)
let in1p = v(xdut.xint1.inp)
let in1n = v(xdut.xint1.inn)
let out1p = v(xdut.v1p)
let out1n = v(xdut.v1n)
let in2p = v(xdut.xint2.inp)
let in2n = v(xdut.xint2.inn)
let out2p = v(voutp)
let out2n = v(voutn)
let tail1 = abs(@n.xdut.xint1.xota.xmt.nsg13_lv_pmos[ids])
let tail2 = abs(@n.xdut.xint2.xota.xmt.nsg13_lv_pmos[ids])
wrdata startup_high.dat pd phi1 phi2 rst vicm vcm in1p in1n out1p out1n in2p in2n out2p out2n tail1 tail2
.endc
.end
