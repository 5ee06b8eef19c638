* gsl_buf_2: buffer, drive 2: input inverter A->net1, output inverter net1->X (output stack = 2 unit fingers). Hand-written.
.SUBCKT gsl_buf_2 A X VDD VSS
MN0 net1 A VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP0 net1 A VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MN1 X net1 VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
MP1 X net1 VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
.ENDS
