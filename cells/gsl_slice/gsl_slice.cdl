* gsl_slice: one slice of the voltage-mode driver. Predriver: PU_B = NAND(D, EN) drives the pull-up
* switch, PD = NOR(D, EN_B) the pull-down switch (EN_B from an inverter), so PAD = D through the
* series resistor when EN = 1 and high impedance when EN = 0. Output stage as gsl_segpu / gsl_segpd
* on the driver supply VDDX / VSSX (Metal3); the predriver as gsl_pdrv. Hand-written.
.SUBCKT gsl_slice D EN PAD VDDX VSSX VDD VSS
* enable inverter (its NMOS two stacked devices: EN is static, see gsl_pdrv.cdl)
MN0 EN_B EN x0 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MN6 x0 EN VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP0 EN_B EN VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
* NAND(D, EN) -> PU_B
MN1 PU_B D x1 VSS sg13_lv_nmos w=3.7u l=0.13u ng=5 m=1
MN2 x1 EN VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
MP1 PU_B D VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
MP2 PU_B EN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* NOR(D, EN_B) -> PD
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
* output stage
MP5 n1 PU_B VDDX VDD sg13_lv_pmos w=13.44u l=0.26u ng=12 m=1
MN5 n2 PD VSSX VSS sg13_lv_nmos w=3.7u l=0.13u ng=5 m=1
R0 n1 PAD VSS rppd w=1u l=4.18u m=1
R1 n2 PAD VSS rppd w=1u l=4.4u m=1
.ENDS
