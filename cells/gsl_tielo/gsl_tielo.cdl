* gsl_tielo: tie-low. MP0 holds net1 high while LO is low; MN0 pulls LO to VSS.
* No gate sees a supply rail directly. Hand-written.
.SUBCKT gsl_tielo LO VDD VSS
MP0 net1 LO VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MN0 LO net1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
.ENDS
