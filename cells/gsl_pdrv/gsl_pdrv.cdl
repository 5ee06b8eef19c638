* gsl_pdrv: predriver of one driver slice. PU_B = NAND(D, EN) for the pull-up switch (low = on),
* PD = NOR(D, EN_B) for the pull-down switch (high = on), EN_B from an inverter: with EN = 0 both
* switches are off. Unit fingers (N 0.74 / P 1.12 um) on the switch gates. The NOR's enable PMOS is
* two stacked devices (MP4, MP5): disabled (EN_B = 1) with D = 0 it is the one off device between VDD
* and PD, and the stack leaks about 3x less (standby leakage, leak_standby in driver/array.conf). The stack
* is two fingers wide (else PD rose too slowly at ss for the Liberty's largest load), and the NAND's
* MP1 is two fingers wide for the segment's longer-L (0.26 um) pull-up gate (`slew`), MN1/MN2 three (the
* 12-finger pull-up of issue 14: with two, PU_B fell in 124.8 ps, over the slew window's 120 ps). Hand-written.
.SUBCKT gsl_pdrv D EN PU_B PD VDD VSS
MN0 EN_B EN VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP0 EN_B EN VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MN1 PU_B D x1 VSS sg13_lv_nmos w=2.22u l=0.13u ng=3 m=1
MN2 x1 EN VSS VSS sg13_lv_nmos w=2.22u l=0.13u ng=3 m=1
MP1 PU_B D VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
MP2 PU_B EN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN3 PD D VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN4 PD EN_B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP3 PD D x2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP4 x2 EN_B x3 VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
MP5 x3 EN_B VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
.ENDS
