.subckt pclk8_tanks t1 t2 t3 t4 t5 t6 t7 vss

* Each tank is two 68.61 um squares, 14.1 pF. The fourteen units hold exactly the area of the
* 4-step's twelve 74.11 um squares.

* T1 TO T7, BOTTOM TO TOP
xc1a t1 vss cap_cmim w=68.61u l=68.61u
xc1b t1 vss cap_cmim w=68.61u l=68.61u
xc2a t2 vss cap_cmim w=68.61u l=68.61u
xc2b t2 vss cap_cmim w=68.61u l=68.61u
xc3a t3 vss cap_cmim w=68.61u l=68.61u
xc3b t3 vss cap_cmim w=68.61u l=68.61u
xc4a t4 vss cap_cmim w=68.61u l=68.61u
xc4b t4 vss cap_cmim w=68.61u l=68.61u
xc5a t5 vss cap_cmim w=68.61u l=68.61u
xc5b t5 vss cap_cmim w=68.61u l=68.61u
xc6a t6 vss cap_cmim w=68.61u l=68.61u
xc6b t6 vss cap_cmim w=68.61u l=68.61u
xc7a t7 vss cap_cmim w=68.61u l=68.61u
xc7b t7 vss cap_cmim w=68.61u l=68.61u

.ends
