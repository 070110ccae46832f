* ARRAYS, IN THREE WAYS OF WRITING A UNIT

.subckt cunit top bot
XC top bot cap_cmim w=11.5u l=11.5u
.ends cunit

.subckt carray_c1 top bot vssa
XU0 top bot cunit
XU1 top bot cunit
XU2 top bot cunit
.ends carray_c1

* one instance of three units
.subckt carray_c4 top bot vssa
XU0 top bot cap_cmim w=11.5u l=11.5u m=3
.ends carray_c4

* six units and one of twice the area
.subckt carray_ca top bot vssa
XU0 top bot cunit
XU1 top bot cunit
XU2 top bot cunit
XU3 top bot cunit
XU4 top bot cunit
XU5 top bot cunit
XU6 top bot cap_cmim
+ w=23u l=11.5u
.ends carray_ca

.subckt carray_c2 top bot vssa
XU0 top bot cunit
XU1 top bot cunit
XU2 top bot cunit
XU3 top bot cunit
.ends carray_c2

.subckt carray_cb top bot vssa
XU0 top bot cunit
XU1 top bot cunit
XU2 top bot cunit
XU3 top bot cunit
XU4 top bot cunit
XU5 top bot cunit
XU6 top bot cunit
XU7 top bot cunit
XU8 top bot cunit
.ends carray_cb

.subckt carray_c6 top bot vssa
XU0 top bot cunit
XU1 top bot cunit
XU2 top bot cunit
.ends carray_c6

.subckt carray_co top bot vssa
XU0 top bot cunit
XU1 top bot cunit
.ends carray_co
