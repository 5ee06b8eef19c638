* gsl_dly_1: segment delay cell (slew control): a buffer whose delay, driving the next slew group's
* fan-out buffer, spaces successive groups' turn-on by T/G (driver/slew.conf; checked by `spacing`).
* Input inverter A->net1, output inverter net1->X; the sizes set the delay. Hand-written.
.SUBCKT gsl_dly_1 A X VDD VSS
MN0 net1 A VSS VSS sg13_lv_nmos w=0.88u l=0.13u ng=2 m=1
MP0 net1 A VDD VDD sg13_lv_pmos w=1.40u l=0.13u ng=2 m=1
MN1 X net1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1 X net1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
