Single switch devices at each tank's level: on-resistance and off leakage

.param dv=10m
.param level1=0.196 level2=0.311 level3=0.426 level4=0.541 level5=0.656 level6=0.77 level7=0.885

vsupply vdd 0 {vdd}

* ON-RESISTANCE
* Channel 10 mV across at the tank's level, gate fully on, bodies at the rails.
vlo1 lo1 0 {level1*vdd-dv/2}
vhi1 hi1 0 {level1*vdd+dv/2}
vlo2 lo2 0 {level2*vdd-dv/2}
vhi2 hi2 0 {level2*vdd+dv/2}
vlo3 lo3 0 {level3*vdd-dv/2}
vhi3 hi3 0 {level3*vdd+dv/2}
vlo4 lo4 0 {level4*vdd-dv/2}
vhi4 hi4 0 {level4*vdd+dv/2}
vlo5 lo5 0 {level5*vdd-dv/2}
vhi5 hi5 0 {level5*vdd+dv/2}
vlo6 lo6 0 {level6*vdd-dv/2}
vhi6 hi6 0 {level6*vdd+dv/2}
vlo7 lo7 0 {level7*vdd-dv/2}
vhi7 hi7 0 {level7*vdd+dv/2}
vrn1_13 hi1 rn1_13 0
xrn1_13 rn1_13 vdd lo1 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vrp1_13 hi1 rp1_13 0
xrp1_13 rp1_13 0 lo1 vdd sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vrn1_25 hi1 rn1_25 0
xrn1_25 rn1_25 vdd lo1 0 sg13_lv_nmos w=10u l=0.25u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vrp1_25 hi1 rp1_25 0
xrp1_25 rp1_25 0 lo1 vdd sg13_lv_pmos w=10u l=0.25u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vrn1_35 hi1 rn1_35 0
xrn1_35 rn1_35 vdd lo1 0 sg13_lv_nmos w=10u l=0.35u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vrp1_35 hi1 rp1_35 0
xrp1_35 rp1_35 0 lo1 vdd sg13_lv_pmos w=10u l=0.35u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vrn1_50 hi1 rn1_50 0
xrn1_50 rn1_50 vdd lo1 0 sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vrp1_50 hi1 rp1_50 0
xrp1_50 rp1_50 0 lo1 vdd sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vrn2_13 hi2 rn2_13 0
xrn2_13 rn2_13 vdd lo2 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vrp2_13 hi2 rp2_13 0
xrp2_13 rp2_13 0 lo2 vdd sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vrn2_25 hi2 rn2_25 0
xrn2_25 rn2_25 vdd lo2 0 sg13_lv_nmos w=10u l=0.25u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vrp2_25 hi2 rp2_25 0
xrp2_25 rp2_25 0 lo2 vdd sg13_lv_pmos w=10u l=0.25u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vrn2_35 hi2 rn2_35 0
xrn2_35 rn2_35 vdd lo2 0 sg13_lv_nmos w=10u l=0.35u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vrp2_35 hi2 rp2_35 0
xrp2_35 rp2_35 0 lo2 vdd sg13_lv_pmos w=10u l=0.35u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vrn2_50 hi2 rn2_50 0
xrn2_50 rn2_50 vdd lo2 0 sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vrp2_50 hi2 rp2_50 0
xrp2_50 rp2_50 0 lo2 vdd sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vrn3_13 hi3 rn3_13 0
xrn3_13 rn3_13 vdd lo3 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vrp3_13 hi3 rp3_13 0
xrp3_13 rp3_13 0 lo3 vdd sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vrn3_25 hi3 rn3_25 0
xrn3_25 rn3_25 vdd lo3 0 sg13_lv_nmos w=10u l=0.25u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vrp3_25 hi3 rp3_25 0
xrp3_25 rp3_25 0 lo3 vdd sg13_lv_pmos w=10u l=0.25u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vrn3_35 hi3 rn3_35 0
xrn3_35 rn3_35 vdd lo3 0 sg13_lv_nmos w=10u l=0.35u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vrp3_35 hi3 rp3_35 0
xrp3_35 rp3_35 0 lo3 vdd sg13_lv_pmos w=10u l=0.35u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vrn3_50 hi3 rn3_50 0
xrn3_50 rn3_50 vdd lo3 0 sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vrp3_50 hi3 rp3_50 0
xrp3_50 rp3_50 0 lo3 vdd sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vrn4_13 hi4 rn4_13 0
xrn4_13 rn4_13 vdd lo4 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vrp4_13 hi4 rp4_13 0
xrp4_13 rp4_13 0 lo4 vdd sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vrn4_25 hi4 rn4_25 0
xrn4_25 rn4_25 vdd lo4 0 sg13_lv_nmos w=10u l=0.25u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vrp4_25 hi4 rp4_25 0
xrp4_25 rp4_25 0 lo4 vdd sg13_lv_pmos w=10u l=0.25u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vrn4_35 hi4 rn4_35 0
xrn4_35 rn4_35 vdd lo4 0 sg13_lv_nmos w=10u l=0.35u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vrp4_35 hi4 rp4_35 0
xrp4_35 rp4_35 0 lo4 vdd sg13_lv_pmos w=10u l=0.35u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vrn4_50 hi4 rn4_50 0
xrn4_50 rn4_50 vdd lo4 0 sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vrp4_50 hi4 rp4_50 0
xrp4_50 rp4_50 0 lo4 vdd sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vrn5_13 hi5 rn5_13 0
xrn5_13 rn5_13 vdd lo5 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vrp5_13 hi5 rp5_13 0
xrp5_13 rp5_13 0 lo5 vdd sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vrn5_25 hi5 rn5_25 0
xrn5_25 rn5_25 vdd lo5 0 sg13_lv_nmos w=10u l=0.25u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vrp5_25 hi5 rp5_25 0
xrp5_25 rp5_25 0 lo5 vdd sg13_lv_pmos w=10u l=0.25u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vrn5_35 hi5 rn5_35 0
xrn5_35 rn5_35 vdd lo5 0 sg13_lv_nmos w=10u l=0.35u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vrp5_35 hi5 rp5_35 0
xrp5_35 rp5_35 0 lo5 vdd sg13_lv_pmos w=10u l=0.35u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vrn5_50 hi5 rn5_50 0
xrn5_50 rn5_50 vdd lo5 0 sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vrp5_50 hi5 rp5_50 0
xrp5_50 rp5_50 0 lo5 vdd sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vrn6_13 hi6 rn6_13 0
xrn6_13 rn6_13 vdd lo6 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vrp6_13 hi6 rp6_13 0
xrp6_13 rp6_13 0 lo6 vdd sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vrn6_25 hi6 rn6_25 0
xrn6_25 rn6_25 vdd lo6 0 sg13_lv_nmos w=10u l=0.25u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vrp6_25 hi6 rp6_25 0
xrp6_25 rp6_25 0 lo6 vdd sg13_lv_pmos w=10u l=0.25u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vrn6_35 hi6 rn6_35 0
xrn6_35 rn6_35 vdd lo6 0 sg13_lv_nmos w=10u l=0.35u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vrp6_35 hi6 rp6_35 0
xrp6_35 rp6_35 0 lo6 vdd sg13_lv_pmos w=10u l=0.35u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vrn6_50 hi6 rn6_50 0
xrn6_50 rn6_50 vdd lo6 0 sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vrp6_50 hi6 rp6_50 0
xrp6_50 rp6_50 0 lo6 vdd sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vrn7_13 hi7 rn7_13 0
xrn7_13 rn7_13 vdd lo7 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vrp7_13 hi7 rp7_13 0
xrp7_13 rp7_13 0 lo7 vdd sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vrn7_25 hi7 rn7_25 0
xrn7_25 rn7_25 vdd lo7 0 sg13_lv_nmos w=10u l=0.25u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vrp7_25 hi7 rp7_25 0
xrp7_25 rp7_25 0 lo7 vdd sg13_lv_pmos w=10u l=0.25u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vrn7_35 hi7 rn7_35 0
xrn7_35 rn7_35 vdd lo7 0 sg13_lv_nmos w=10u l=0.35u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vrp7_35 hi7 rp7_35 0
xrp7_35 rp7_35 0 lo7 vdd sg13_lv_pmos w=10u l=0.35u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vrn7_50 hi7 rn7_50 0
xrn7_50 rn7_50 vdd lo7 0 sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vrp7_50 hi7 rp7_50 0
xrp7_50 rp7_50 0 lo7 vdd sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* OFF LEAKAGE
* nMOS with pc at vss and its gate low, pMOS with pc at vdd and its gate high, drain on the tank.
vtank1 tank1 0 {level1*vdd}
vtank2 tank2 0 {level2*vdd}
vtank3 tank3 0 {level3*vdd}
vtank4 tank4 0 {level4*vdd}
vtank5 tank5 0 {level5*vdd}
vtank6 tank6 0 {level6*vdd}
vtank7 tank7 0 {level7*vdd}
vln1_13 tank1 ln1_13 0
xln1_13 ln1_13 0 0 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vlp1_13 tank1 lp1_13 0
xlp1_13 lp1_13 vdd vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vln1_25 tank1 ln1_25 0
xln1_25 ln1_25 0 0 0 sg13_lv_nmos w=10u l=0.25u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vlp1_25 tank1 lp1_25 0
xlp1_25 lp1_25 vdd vdd vdd sg13_lv_pmos w=10u l=0.25u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vln1_35 tank1 ln1_35 0
xln1_35 ln1_35 0 0 0 sg13_lv_nmos w=10u l=0.35u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vlp1_35 tank1 lp1_35 0
xlp1_35 lp1_35 vdd vdd vdd sg13_lv_pmos w=10u l=0.35u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vln1_50 tank1 ln1_50 0
xln1_50 ln1_50 0 0 0 sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vlp1_50 tank1 lp1_50 0
xlp1_50 lp1_50 vdd vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vln2_13 tank2 ln2_13 0
xln2_13 ln2_13 0 0 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vlp2_13 tank2 lp2_13 0
xlp2_13 lp2_13 vdd vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vln2_25 tank2 ln2_25 0
xln2_25 ln2_25 0 0 0 sg13_lv_nmos w=10u l=0.25u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vlp2_25 tank2 lp2_25 0
xlp2_25 lp2_25 vdd vdd vdd sg13_lv_pmos w=10u l=0.25u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vln2_35 tank2 ln2_35 0
xln2_35 ln2_35 0 0 0 sg13_lv_nmos w=10u l=0.35u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vlp2_35 tank2 lp2_35 0
xlp2_35 lp2_35 vdd vdd vdd sg13_lv_pmos w=10u l=0.35u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vln2_50 tank2 ln2_50 0
xln2_50 ln2_50 0 0 0 sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vlp2_50 tank2 lp2_50 0
xlp2_50 lp2_50 vdd vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vln3_13 tank3 ln3_13 0
xln3_13 ln3_13 0 0 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vlp3_13 tank3 lp3_13 0
xlp3_13 lp3_13 vdd vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vln3_25 tank3 ln3_25 0
xln3_25 ln3_25 0 0 0 sg13_lv_nmos w=10u l=0.25u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vlp3_25 tank3 lp3_25 0
xlp3_25 lp3_25 vdd vdd vdd sg13_lv_pmos w=10u l=0.25u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vln3_35 tank3 ln3_35 0
xln3_35 ln3_35 0 0 0 sg13_lv_nmos w=10u l=0.35u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vlp3_35 tank3 lp3_35 0
xlp3_35 lp3_35 vdd vdd vdd sg13_lv_pmos w=10u l=0.35u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vln3_50 tank3 ln3_50 0
xln3_50 ln3_50 0 0 0 sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vlp3_50 tank3 lp3_50 0
xlp3_50 lp3_50 vdd vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vln4_13 tank4 ln4_13 0
xln4_13 ln4_13 0 0 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vlp4_13 tank4 lp4_13 0
xlp4_13 lp4_13 vdd vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vln4_25 tank4 ln4_25 0
xln4_25 ln4_25 0 0 0 sg13_lv_nmos w=10u l=0.25u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vlp4_25 tank4 lp4_25 0
xlp4_25 lp4_25 vdd vdd vdd sg13_lv_pmos w=10u l=0.25u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vln4_35 tank4 ln4_35 0
xln4_35 ln4_35 0 0 0 sg13_lv_nmos w=10u l=0.35u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vlp4_35 tank4 lp4_35 0
xlp4_35 lp4_35 vdd vdd vdd sg13_lv_pmos w=10u l=0.35u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vln4_50 tank4 ln4_50 0
xln4_50 ln4_50 0 0 0 sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vlp4_50 tank4 lp4_50 0
xlp4_50 lp4_50 vdd vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vln5_13 tank5 ln5_13 0
xln5_13 ln5_13 0 0 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vlp5_13 tank5 lp5_13 0
xlp5_13 lp5_13 vdd vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vln5_25 tank5 ln5_25 0
xln5_25 ln5_25 0 0 0 sg13_lv_nmos w=10u l=0.25u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vlp5_25 tank5 lp5_25 0
xlp5_25 lp5_25 vdd vdd vdd sg13_lv_pmos w=10u l=0.25u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vln5_35 tank5 ln5_35 0
xln5_35 ln5_35 0 0 0 sg13_lv_nmos w=10u l=0.35u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vlp5_35 tank5 lp5_35 0
xlp5_35 lp5_35 vdd vdd vdd sg13_lv_pmos w=10u l=0.35u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vln5_50 tank5 ln5_50 0
xln5_50 ln5_50 0 0 0 sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vlp5_50 tank5 lp5_50 0
xlp5_50 lp5_50 vdd vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vln6_13 tank6 ln6_13 0
xln6_13 ln6_13 0 0 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vlp6_13 tank6 lp6_13 0
xlp6_13 lp6_13 vdd vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vln6_25 tank6 ln6_25 0
xln6_25 ln6_25 0 0 0 sg13_lv_nmos w=10u l=0.25u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vlp6_25 tank6 lp6_25 0
xlp6_25 lp6_25 vdd vdd vdd sg13_lv_pmos w=10u l=0.25u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vln6_35 tank6 ln6_35 0
xln6_35 ln6_35 0 0 0 sg13_lv_nmos w=10u l=0.35u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vlp6_35 tank6 lp6_35 0
xlp6_35 lp6_35 vdd vdd vdd sg13_lv_pmos w=10u l=0.35u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vln6_50 tank6 ln6_50 0
xln6_50 ln6_50 0 0 0 sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vlp6_50 tank6 lp6_50 0
xlp6_50 lp6_50 vdd vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vln7_13 tank7 ln7_13 0
xln7_13 ln7_13 0 0 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vlp7_13 tank7 lp7_13 0
xlp7_13 lp7_13 vdd vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vln7_25 tank7 ln7_25 0
xln7_25 ln7_25 0 0 0 sg13_lv_nmos w=10u l=0.25u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vlp7_25 tank7 lp7_25 0
xlp7_25 lp7_25 vdd vdd vdd sg13_lv_pmos w=10u l=0.25u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vln7_35 tank7 ln7_35 0
xln7_35 ln7_35 0 0 0 sg13_lv_nmos w=10u l=0.35u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vlp7_35 tank7 lp7_35 0
xlp7_35 lp7_35 vdd vdd vdd sg13_lv_pmos w=10u l=0.35u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vln7_50 tank7 ln7_50 0
xln7_50 ln7_50 0 0 0 sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vlp7_50 tank7 lp7_50 0
xlp7_50 lp7_50 vdd vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

.control
op

* PER MICRON OF WIDTH
* ron in kohm um, leakage in nA/um, positive out of the tank for the nMOS and into it for the pMOS.
let ron_n1_l13 = 0.1/abs(i(vrn1_13))/1000
let ron_p1_l13 = 0.1/abs(i(vrp1_13))/1000
let leak_n1_l13 = i(vln1_13)*1e9/10
let leak_p1_l13 = -i(vlp1_13)*1e9/10
let ron_n1_l25 = 0.1/abs(i(vrn1_25))/1000
let ron_p1_l25 = 0.1/abs(i(vrp1_25))/1000
let leak_n1_l25 = i(vln1_25)*1e9/10
let leak_p1_l25 = -i(vlp1_25)*1e9/10
let ron_n1_l35 = 0.1/abs(i(vrn1_35))/1000
let ron_p1_l35 = 0.1/abs(i(vrp1_35))/1000
let leak_n1_l35 = i(vln1_35)*1e9/10
let leak_p1_l35 = -i(vlp1_35)*1e9/10
let ron_n1_l50 = 0.1/abs(i(vrn1_50))/1000
let ron_p1_l50 = 0.1/abs(i(vrp1_50))/1000
let leak_n1_l50 = i(vln1_50)*1e9/10
let leak_p1_l50 = -i(vlp1_50)*1e9/10
let ron_n2_l13 = 0.1/abs(i(vrn2_13))/1000
let ron_p2_l13 = 0.1/abs(i(vrp2_13))/1000
let leak_n2_l13 = i(vln2_13)*1e9/10
let leak_p2_l13 = -i(vlp2_13)*1e9/10
let ron_n2_l25 = 0.1/abs(i(vrn2_25))/1000
let ron_p2_l25 = 0.1/abs(i(vrp2_25))/1000
let leak_n2_l25 = i(vln2_25)*1e9/10
let leak_p2_l25 = -i(vlp2_25)*1e9/10
let ron_n2_l35 = 0.1/abs(i(vrn2_35))/1000
let ron_p2_l35 = 0.1/abs(i(vrp2_35))/1000
let leak_n2_l35 = i(vln2_35)*1e9/10
let leak_p2_l35 = -i(vlp2_35)*1e9/10
let ron_n2_l50 = 0.1/abs(i(vrn2_50))/1000
let ron_p2_l50 = 0.1/abs(i(vrp2_50))/1000
let leak_n2_l50 = i(vln2_50)*1e9/10
let leak_p2_l50 = -i(vlp2_50)*1e9/10
let ron_n3_l13 = 0.1/abs(i(vrn3_13))/1000
let ron_p3_l13 = 0.1/abs(i(vrp3_13))/1000
let leak_n3_l13 = i(vln3_13)*1e9/10
let leak_p3_l13 = -i(vlp3_13)*1e9/10
let ron_n3_l25 = 0.1/abs(i(vrn3_25))/1000
let ron_p3_l25 = 0.1/abs(i(vrp3_25))/1000
let leak_n3_l25 = i(vln3_25)*1e9/10
let leak_p3_l25 = -i(vlp3_25)*1e9/10
let ron_n3_l35 = 0.1/abs(i(vrn3_35))/1000
let ron_p3_l35 = 0.1/abs(i(vrp3_35))/1000
let leak_n3_l35 = i(vln3_35)*1e9/10
let leak_p3_l35 = -i(vlp3_35)*1e9/10
let ron_n3_l50 = 0.1/abs(i(vrn3_50))/1000
let ron_p3_l50 = 0.1/abs(i(vrp3_50))/1000
let leak_n3_l50 = i(vln3_50)*1e9/10
let leak_p3_l50 = -i(vlp3_50)*1e9/10
let ron_n4_l13 = 0.1/abs(i(vrn4_13))/1000
let ron_p4_l13 = 0.1/abs(i(vrp4_13))/1000
let leak_n4_l13 = i(vln4_13)*1e9/10
let leak_p4_l13 = -i(vlp4_13)*1e9/10
let ron_n4_l25 = 0.1/abs(i(vrn4_25))/1000
let ron_p4_l25 = 0.1/abs(i(vrp4_25))/1000
let leak_n4_l25 = i(vln4_25)*1e9/10
let leak_p4_l25 = -i(vlp4_25)*1e9/10
let ron_n4_l35 = 0.1/abs(i(vrn4_35))/1000
let ron_p4_l35 = 0.1/abs(i(vrp4_35))/1000
let leak_n4_l35 = i(vln4_35)*1e9/10
let leak_p4_l35 = -i(vlp4_35)*1e9/10
let ron_n4_l50 = 0.1/abs(i(vrn4_50))/1000
let ron_p4_l50 = 0.1/abs(i(vrp4_50))/1000
let leak_n4_l50 = i(vln4_50)*1e9/10
let leak_p4_l50 = -i(vlp4_50)*1e9/10
let ron_n5_l13 = 0.1/abs(i(vrn5_13))/1000
let ron_p5_l13 = 0.1/abs(i(vrp5_13))/1000
let leak_n5_l13 = i(vln5_13)*1e9/10
let leak_p5_l13 = -i(vlp5_13)*1e9/10
let ron_n5_l25 = 0.1/abs(i(vrn5_25))/1000
let ron_p5_l25 = 0.1/abs(i(vrp5_25))/1000
let leak_n5_l25 = i(vln5_25)*1e9/10
let leak_p5_l25 = -i(vlp5_25)*1e9/10
let ron_n5_l35 = 0.1/abs(i(vrn5_35))/1000
let ron_p5_l35 = 0.1/abs(i(vrp5_35))/1000
let leak_n5_l35 = i(vln5_35)*1e9/10
let leak_p5_l35 = -i(vlp5_35)*1e9/10
let ron_n5_l50 = 0.1/abs(i(vrn5_50))/1000
let ron_p5_l50 = 0.1/abs(i(vrp5_50))/1000
let leak_n5_l50 = i(vln5_50)*1e9/10
let leak_p5_l50 = -i(vlp5_50)*1e9/10
let ron_n6_l13 = 0.1/abs(i(vrn6_13))/1000
let ron_p6_l13 = 0.1/abs(i(vrp6_13))/1000
let leak_n6_l13 = i(vln6_13)*1e9/10
let leak_p6_l13 = -i(vlp6_13)*1e9/10
let ron_n6_l25 = 0.1/abs(i(vrn6_25))/1000
let ron_p6_l25 = 0.1/abs(i(vrp6_25))/1000
let leak_n6_l25 = i(vln6_25)*1e9/10
let leak_p6_l25 = -i(vlp6_25)*1e9/10
let ron_n6_l35 = 0.1/abs(i(vrn6_35))/1000
let ron_p6_l35 = 0.1/abs(i(vrp6_35))/1000
let leak_n6_l35 = i(vln6_35)*1e9/10
let leak_p6_l35 = -i(vlp6_35)*1e9/10
let ron_n6_l50 = 0.1/abs(i(vrn6_50))/1000
let ron_p6_l50 = 0.1/abs(i(vrp6_50))/1000
let leak_n6_l50 = i(vln6_50)*1e9/10
let leak_p6_l50 = -i(vlp6_50)*1e9/10
let ron_n7_l13 = 0.1/abs(i(vrn7_13))/1000
let ron_p7_l13 = 0.1/abs(i(vrp7_13))/1000
let leak_n7_l13 = i(vln7_13)*1e9/10
let leak_p7_l13 = -i(vlp7_13)*1e9/10
let ron_n7_l25 = 0.1/abs(i(vrn7_25))/1000
let ron_p7_l25 = 0.1/abs(i(vrp7_25))/1000
let leak_n7_l25 = i(vln7_25)*1e9/10
let leak_p7_l25 = -i(vlp7_25)*1e9/10
let ron_n7_l35 = 0.1/abs(i(vrn7_35))/1000
let ron_p7_l35 = 0.1/abs(i(vrp7_35))/1000
let leak_n7_l35 = i(vln7_35)*1e9/10
let leak_p7_l35 = -i(vlp7_35)*1e9/10
let ron_n7_l50 = 0.1/abs(i(vrn7_50))/1000
let ron_p7_l50 = 0.1/abs(i(vrp7_50))/1000
let leak_n7_l50 = i(vln7_50)*1e9/10
let leak_p7_l50 = -i(vlp7_50)*1e9/10
print ron_n1_l13 ron_p1_l13 ron_n1_l25 ron_p1_l25 ron_n1_l35 ron_p1_l35 ron_n1_l50 ron_p1_l50
print ron_n2_l13 ron_p2_l13 ron_n2_l25 ron_p2_l25 ron_n2_l35 ron_p2_l35 ron_n2_l50 ron_p2_l50
print ron_n3_l13 ron_p3_l13 ron_n3_l25 ron_p3_l25 ron_n3_l35 ron_p3_l35 ron_n3_l50 ron_p3_l50
print ron_n4_l13 ron_p4_l13 ron_n4_l25 ron_p4_l25 ron_n4_l35 ron_p4_l35 ron_n4_l50 ron_p4_l50
print ron_n5_l13 ron_p5_l13 ron_n5_l25 ron_p5_l25 ron_n5_l35 ron_p5_l35 ron_n5_l50 ron_p5_l50
print ron_n6_l13 ron_p6_l13 ron_n6_l25 ron_p6_l25 ron_n6_l35 ron_p6_l35 ron_n6_l50 ron_p6_l50
print ron_n7_l13 ron_p7_l13 ron_n7_l25 ron_p7_l25 ron_n7_l35 ron_p7_l35 ron_n7_l50 ron_p7_l50
print leak_n1_l13 leak_p1_l13 leak_n1_l25 leak_p1_l25 leak_n1_l35 leak_p1_l35 leak_n1_l50 leak_p1_l50
print leak_n2_l13 leak_p2_l13 leak_n2_l25 leak_p2_l25 leak_n2_l35 leak_p2_l35 leak_n2_l50 leak_p2_l50
print leak_n3_l13 leak_p3_l13 leak_n3_l25 leak_p3_l25 leak_n3_l35 leak_p3_l35 leak_n3_l50 leak_p3_l50
print leak_n4_l13 leak_p4_l13 leak_n4_l25 leak_p4_l25 leak_n4_l35 leak_p4_l35 leak_n4_l50 leak_p4_l50
print leak_n5_l13 leak_p5_l13 leak_n5_l25 leak_p5_l25 leak_n5_l35 leak_p5_l35 leak_n5_l50 leak_p5_l50
print leak_n6_l13 leak_p6_l13 leak_n6_l25 leak_p6_l25 leak_n6_l35 leak_p6_l35 leak_n6_l50 leak_p6_l50
print leak_n7_l13 leak_p7_l13 leak_n7_l25 leak_p7_l25 leak_n7_l35 leak_p7_l35 leak_n7_l50 leak_p7_l50
.endc
