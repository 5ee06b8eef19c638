* gsl_inv_4: inverter, drive 4 (output stack = 4 unit fingers, N 0.74 / P 1.12 um each). Hand-written.
.SUBCKT gsl_inv_4 A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4 m=1
MP0 Y A VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=4 m=1
.ENDS
