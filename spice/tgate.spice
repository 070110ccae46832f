.subckt tgate a b en enb vdda vssa
XMN a en b vssa sg13_lv_nmos w=0.5u l=0.5u ng=1
XMP a enb b vdda sg13_lv_pmos w=1u l=0.5u ng=1
.ends tgate
