.subckt pclk_tanks t1 t2 t3 vss

* T1 NEAR VDD/4
* Four 74.11 um squares give 33.0 pF with the kit's sidewall term, and stay inside the 75 um that the kit models.
xc1a t1 vss cap_cmim w=74.11u l=74.11u
xc1b t1 vss cap_cmim w=74.11u l=74.11u
xc1c t1 vss cap_cmim w=74.11u l=74.11u
xc1d t1 vss cap_cmim w=74.11u l=74.11u

* T2 NEAR VDD/2
xc2a t2 vss cap_cmim w=74.11u l=74.11u
xc2b t2 vss cap_cmim w=74.11u l=74.11u
xc2c t2 vss cap_cmim w=74.11u l=74.11u
xc2d t2 vss cap_cmim w=74.11u l=74.11u

* T3 NEAR 3*VDD/4
xc3a t3 vss cap_cmim w=74.11u l=74.11u
xc3b t3 vss cap_cmim w=74.11u l=74.11u
xc3c t3 vss cap_cmim w=74.11u l=74.11u
xc3d t3 vss cap_cmim w=74.11u l=74.11u

.ends
