* gsl_inv_1: inverter, drive 1 (output stack = 1 unit fingers, N 0.74 / P 1.12 um each). Hand-written.
.SUBCKT gsl_inv_1 A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
