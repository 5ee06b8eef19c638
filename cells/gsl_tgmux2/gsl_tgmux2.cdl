* gsl_tgmux2: unbuffered 2:1 multiplexer from transmission gates (Y = S ? A1 : A0), no drive of its own.
* S inverter -> Sb; TG0 passes A0 to Y while S = 0, TG1 passes A1 while S = 1 (the first level of
* gsl_mux4_1, the same devices as the input side of gsl_mux2_1 without its output buffer). Hand-written.
.SUBCKT gsl_tgmux2 A0 A1 S Y VDD VSS
MN0 Sb S VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP0 Sb S VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MN1 Y Sb A0 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP1 Y S A0 VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MN2 Y S A1 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP2 Y Sb A1 VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
.ENDS
