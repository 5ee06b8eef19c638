* gsl_tielo: tie-low. MP0 is diode-connected, so net1 settles near VDD (one stable DC state,
* unlike a cross-coupled tie); MN0, gated by net1, pulls LO to VSS. No gate sees a rail. Hand-written.
.SUBCKT gsl_tielo LO VDD VSS
MP0 net1 net1 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MN0 LO net1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
.ENDS
