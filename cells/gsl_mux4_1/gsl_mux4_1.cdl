* gsl_mux4_1: 4:1 multiplexer from transmission gates, drive 1 (X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0)).
* S0 and S1 inverters -> S0b, S1b; first level: TGs pass A0/A1 to m0 and A2/A3 to m1 by S0; second
* level: TGs pass m0/m1 to m by S1; m is restored by the two-inverter output buffer of gsl_mux2_1
* (m -> mb -> X, last stage 1 unit finger). Hand-written.
.SUBCKT gsl_mux4_1 A0 A1 A2 A3 S0 S1 X VDD VSS
MN0 S0b S0 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP0 S0b S0 VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MN1 S1b S1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP1 S1b S1 VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MN2 m0 S0b A0 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP2 m0 S0 A0 VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MN3 m0 S0 A1 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP3 m0 S0b A1 VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MN4 m1 S0b A2 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP4 m1 S0 A2 VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MN5 m1 S0 A3 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP5 m1 S0b A3 VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MN6 m S1b m0 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP6 m S1 m0 VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MN7 m S1 m1 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP7 m S1b m1 VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MN8 mb m VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP8 mb m VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MN9 X mb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP9 X mb VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
