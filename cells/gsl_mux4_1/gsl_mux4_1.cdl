* gsl_mux4_1: 4:1 multiplexer from transmission gates, drive 1 (X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0)).
* Built from three placed parts side by side (cell.conf parts): two unbuffered TG muxes gsl_tgmux2
* (A0/A1 -> m0 and A2/A3 -> m1 by S0, each with its own S0 inverter) and gsl_mux2_1 (m0/m1 -> m by S1,
* its S1 inverter, and the two-inverter output buffer m -> mb -> X whose last stage has 1 unit
* fingers, so the output drives like gsl_buf_1). Hand-written.
.SUBCKT gsl_mux4_1 A0 A1 A2 A3 S0 S1 X VDD VSS
* first level, A0/A1 -> m0 (as gsl_tgmux2)
MN0 S0b0 S0 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP0 S0b0 S0 VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MN1 m0 S0b0 A0 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP1 m0 S0 A0 VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MN2 m0 S0 A1 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP2 m0 S0b0 A1 VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
* first level, A2/A3 -> m1 (as gsl_tgmux2)
MN3 S0b1 S0 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP3 S0b1 S0 VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MN4 m1 S0b1 A2 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP4 m1 S0 A2 VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MN5 m1 S0 A3 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP5 m1 S0b1 A3 VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
* second level and output buffer, m0/m1 -> m -> mb -> X (as gsl_mux2_1, S = S1)
MN6 S1b S1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP6 S1b S1 VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MN7 m S1b m0 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP7 m S1 m0 VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MN8 m S1 m1 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP8 m S1b m1 VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MN9 mb m VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP9 mb m VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MN10 X mb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP10 X mb VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
