start-up from zero current, through RST and two periods beyond

* Two filters share the phase generator and PD. The first wakes while its
* supply ramps from zero, the second after a long power-down with its supply
* up and both CMFB nodes leaked to VDDA.

.param pd_fall=20u
.include ../spice/kutla_biquad.spice
.include phasegen.inc
.include fixture.inc

VDDA vdda 0 pwl(0 0 5u {vdd})
VSP sigp 0 {vdd/2}
VSN sign 0 {vdd/2}

* SECOND FILTER
VDDB vddb 0 {vdd}
VCMSB vcmb_source 0 {vdd/2}
RCMB vcmb_source vcmb 100
IBSB vddb ibiasb 100n
RIBB ibiasb 0 10G
CIBB ibiasb 0 0.5p
RSPB sigp vinpb 10k
RSNB sign vinnb 10k
CSPB vinpb 0 0.5p
CSNB vinnb 0 0.5p
CLPB voutpb 0 2p
CLNB voutnb 0 2p
XDUTB vinpb vinnb voutpb voutnb vcmb ibiasb pd phi1_in phi1e_in phi2_in phi2e_in rst_in vddb vssa
+ kutla_biquad

.ic v(xdut.xint1.cmfb)=0 v(xdut.xint2.cmfb)=0
.ic v(xdutb.xint1.cmfb)={vdd} v(xdutb.xint2.cmfb)={vdd}

.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(pd) v(xdut.p1) v(xdut.p2) v(xdut.r) v(xdut.vicm) v(vcm)
save v(xdut.xint1.inp) v(xdut.xint1.inn) v(xdut.v1p) v(xdut.v1n)
save v(xdut.xint2.inp) v(xdut.xint2.inn) v(voutp) v(voutn)
save @n.xdut.xint1.xota.xmt.nsg13_lv_pmos[ids] @n.xdut.xint2.xota.xmt.nsg13_lv_pmos[ids]
save v(xdutb.p1) v(xdutb.p2) v(xdutb.r) v(xdutb.vicm) v(vcmb)
save v(xdutb.xint1.inp) v(xdutb.xint1.inn) v(xdutb.v1p) v(xdutb.v1n)
save v(xdutb.xint2.inp) v(xdutb.xint2.inn) v(voutpb) v(voutnb)
save @n.xdutb.xint1.xota.xmt.nsg13_lv_pmos[ids] @n.xdutb.xint2.xota.xmt.nsg13_lv_pmos[ids]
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

let phi1 = v(xdutb.p1)
let phi2 = v(xdutb.p2)
let rst = v(xdutb.r)
let vicm = v(xdutb.vicm)
let vcm = v(vcmb)
let in1p = v(xdutb.xint1.inp)
let in1n = v(xdutb.xint1.inn)
let out1p = v(xdutb.v1p)
let out1n = v(xdutb.v1n)
let in2p = v(xdutb.xint2.inp)
let in2n = v(xdutb.xint2.inn)
let out2p = v(voutpb)
let out2n = v(voutnb)
let tail1 = abs(@n.xdutb.xint1.xota.xmt.nsg13_lv_pmos[ids])
let tail2 = abs(@n.xdutb.xint2.xota.xmt.nsg13_lv_pmos[ids])
wrdata startup_high.dat pd phi1 phi2 rst vicm vcm in1p in1n out1p out1n in2p in2n out2p out2n tail1 tail2
.endc
.end
