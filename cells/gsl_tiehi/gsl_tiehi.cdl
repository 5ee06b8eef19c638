* gsl_tiehi: tie-high. MN0 holds net1 low while HI is high; MP0 drives HI from VDD.
* No gate sees a supply rail directly. Hand-written.
.SUBCKT gsl_tiehi HI VDD VSS
MN0 net1 HI VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP0 HI net1 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
.ENDS
