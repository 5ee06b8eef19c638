* gsl_segpu: pull-up segment of the voltage-mode driver. PMOS switch (gate EN_B from the predriver)
* from the driver's own VDDX, in series with a poly resistor (kit rppd, 3 nodes, bulk = substrate)
* to PAD. PAD = 1 through R when EN_B = 0, else high impedance. VSSX is carried through (stripe only).
* The PMOS sits in the row's NWell, which the taps tie to VDD. Sizes (12 x 1.12 um at L = 0.26 um, rppd
* w=1 l=4.18) from driver/sizing.conf (test_segments_match_sizing). The longer L (sizing.in pu_gate_l) keeps
* the disabled switch's leakage within the array's leak_standby limit (driver/array.conf). Hand-written.
.SUBCKT gsl_segpu EN_B PAD VDDX VSSX VDD VSS
MP0 n1 EN_B VDDX VDD sg13_lv_pmos w=13.44u l=0.26u ng=12 m=1
R0 n1 PAD VSS rppd w=1u l=4.18u m=1
.ENDS
