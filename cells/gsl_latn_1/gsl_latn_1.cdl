* gsl_latn_1: D latch, transparent while GN = 0 (Q = D), holding while GN = 1; drive 1.
* GNb = !GN from a small inverter. Input: clocked inverter D -> n (on while GN = 0: P(GN), N(GNb) at
* the rails, the D devices next to n, as in gsl_einvn_1); Q = !n through a unit inverter; feedback:
* weak clocked inverter Q -> n (on while GN = 1: P(GNb), N(GN)). Q = D, not inverted. Hand-written.
.SUBCKT gsl_latn_1 D GN Q VDD VSS
MN0 GNb GN VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP0 GNb GN VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MN1 n D n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2 n1 GNb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1 n D p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP2 p1 GN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN3 Q n VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP3 Q n VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN4 n Q n2 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MN5 n2 GN VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP4 n Q p2 VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MP5 p2 GNb VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
.ENDS
