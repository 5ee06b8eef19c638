* gsl_buf_4: buffer, drive 4: input inverter A->net1, output inverter net1->X (output stack = 4 unit fingers). Hand-written.
.SUBCKT gsl_buf_4 A X VDD VSS
MN0 net1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 net1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN1 X net1 VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4 m=1
MP1 X net1 VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=4 m=1
.ENDS
