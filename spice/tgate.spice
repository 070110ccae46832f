* CMOS transmission gate, bulk of each device on its rail
* L = 0.5 um keeps both thresholds low enough for a 1.08 V supply at 0 C.
.subckt tgate a b en enb vdda vssa
XMN a en b vssa sg13_lv_nmos w=1u l=0.5u            ; carries the lower half of the range
XMP a enb b vdda sg13_lv_pmos w=2u l=0.5u           ; carries the upper half of the range
.ends tgate
