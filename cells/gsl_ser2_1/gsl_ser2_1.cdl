* gsl_ser2_1: clocked 2:1 serialiser, drive 1 (half-rate D0, D1 in, full-rate X out).
* Timing: D0 and D1 are launched after the rising edge of CK and must settle before the falling edge
* (and not change within the latch's hold time after the rising edge).
* Retiming: D1 passes a latch transparent while CK = 0 (gsl_latn_1), so during CK = 1, when the mux
* selects it, it holds the value D1 had at the rising edge; D0 is selected while CK = 0, when it has
* settled already. Each mux input is stable for the whole half period it is selected, so X changes
* only after a CK edge and never glitches in between: X = D0 while CK = 0, the held D1 while CK = 1
* (order D0(k), D1(k), one half period after launch).
* Built from two placed parts side by side (cell.conf parts): the latch gsl_latn_1 (D = D1, GN = CK,
* Q -> q1) and the mux gsl_mux2_1 (A0 = D0, A1 = q1, S = CK), q1 and CK joined on Metal3; each part
* keeps its own CK inverter. Hand-written.
.SUBCKT gsl_ser2_1 D0 D1 CK X VDD VSS
* latch on D1 (as gsl_latn_1)
MN0 CKb1 CK VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP0 CKb1 CK VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MN1 n D1 n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2 n1 CKb1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1 n D1 p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP2 p1 CK VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN3 q1 n VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP3 q1 n VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN4 n q1 n2 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MN5 n2 CK VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP4 n q1 p2 VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MP5 p2 CKb1 VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
* mux (as gsl_mux2_1, S = CK): D0 to m while CK = 0, q1 while CK = 1; output buffer m -> mb -> X
MN6 CKb2 CK VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP6 CKb2 CK VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MN7 m CKb2 D0 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP7 m CK D0 VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MN8 m CK q1 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP8 m CKb2 q1 VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MN9 mb m VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP9 mb m VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MN10 X mb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP10 X mb VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
