* gsl_mux2_2: 2:1 multiplexer from transmission gates, drive 2 (X = S ? A1 : A0).
* S inverter -> Sb; TG0 passes A0 to m while S = 0, TG1 passes A1 while S = 1; m is restored by a
* two-inverter output buffer (m -> mb -> X) whose last stage has 2 unit fingers, so the output
* drives like gsl_buf_2 and no input sees the load. Hand-written.
.SUBCKT gsl_mux2_2 A0 A1 S X VDD VSS
MN0 Sb S VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP0 Sb S VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MN1 m Sb A0 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP1 m S A0 VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MN2 m S A1 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP2 m Sb A1 VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MN3 mb m VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP3 mb m VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MN4 X mb VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
MP4 X mb VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
.ENDS
