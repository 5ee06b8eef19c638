* gsl_ebufn_4: tri-state buffer, drive 4, active-low enable (Z = A when TE_B = 0, else high impedance).
* Input inverter A->net1, enable inverter TE_B->TE, output stack VDD-P(TE_B)-P(net1)-Z-N(net1)-N(TE)-VSS
* with 4 unit fingers (N 0.74 / P 1.12 um each), as the kit's ebufn. Hand-written.
.SUBCKT gsl_ebufn_4 A TE_B Z VDD VSS
MN0 Z net1 n1 VSS sg13_lv_nmos w=2.96u l=0.13u ng=4 m=1
MN1 n1 TE VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4 m=1
MP0 Z net1 p1 VDD sg13_lv_pmos w=4.48u l=0.13u ng=4 m=1
MP1 p1 TE_B VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=4 m=1
MN2 TE TE_B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP2 TE TE_B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN3 net1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP3 net1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
