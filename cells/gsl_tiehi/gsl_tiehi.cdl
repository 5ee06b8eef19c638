* gsl_tiehi: tie-high. MN0 is diode-connected, so net1 settles near VSS (one stable DC state,
* unlike a cross-coupled tie); MP0, gated by net1, drives HI from VDD. No gate sees a rail. Hand-written.
.SUBCKT gsl_tiehi HI VDD VSS
MN0 net1 net1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP0 HI net1 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
.ENDS
