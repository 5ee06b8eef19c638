* gsl_pdrv: predriver of one driver slice. PU_B = NAND(D, EN) for the pull-up switch (low = on),
* PD = NOR(D, EN_B) for the pull-down switch (high = on), EN_B from an inverter: with EN = 0 both
* switches are off. Sized for the standby leakage of the disabled slice (leak_standby in
* driver/array.conf: at the hot corner, against the kit's tri-state buffers of equal drive), where the
* enable devices are the ones that are off:
* - EN is the trim code, static, so the enable inverter's NMOS is two stacked minimum devices (MN0, MN5);
* - the NAND's enable NMOS MN2 is alone off with D = 1, so it is two fingers and the data NMOS MN1 five
*   (PU_B still falls within the slew window for the segment's 12-finger L = 0.26 um pull-up gate);
* - the NOR's PMOS are two parallel chains of four single fingers, the data PMOS (MP3a/b) and three
*   stacked enable PMOS (MP4-6a/b; at 125 C a stack of two at this L cuts the leakage little): as strong
*   as a two-finger MP3 under a three-deep two-finger stack, without the stack's inner nets to wire
*   (each chain is one run of diffusion), so PD still rises within the slew window.
* One gate length for the cell (the placer draws one L per cell), hence stacks and not a longer L.
* Hand-written.
.SUBCKT gsl_pdrv D EN PU_B PD VDD VSS
MN0 EN_B EN x0 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MN5 x0 EN VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP0 EN_B EN VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MN1 PU_B D x1 VSS sg13_lv_nmos w=3.7u l=0.13u ng=5 m=1
MN2 x1 EN VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
MP1 PU_B D VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
MP2 PU_B EN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN3 PD D VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN4 PD EN_B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP3a PD D x2a VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP4a x2a EN_B x3a VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP5a x3a EN_B x4a VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP6a x4a EN_B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP3b PD D x2b VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP4b x2b EN_B x3b VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP5b x3b EN_B x4b VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP6b x4b EN_B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
