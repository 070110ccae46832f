.subckt carray_c1 top bot vssa
XU0 top bot cap_cmim w=11.5u l=11.5u
.ends carray_c1

.subckt int1 c1tp c1bp vssa
XC1P c1tp c1bp carray_c1
.ends int1
