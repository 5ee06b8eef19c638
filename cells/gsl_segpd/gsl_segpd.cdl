* gsl_segpd: pull-down segment of the voltage-mode driver. NMOS switch (gate EN from the predriver)
* from the driver's own VSSX, in series with a poly resistor (kit rppd, 3 nodes, bulk = substrate)
* to PAD. PAD = 0 through R when EN = 1, else high impedance. VDDX is carried through (stripe only).
* Sizes (5 x 0.74 um, rppd w=1 l=4.4) from driver/sizing.conf (test_segments_match_sizing).
* Hand-written.
.SUBCKT gsl_segpd EN PAD VDDX VSSX VDD VSS
MN0 n1 EN VSSX VSS sg13_lv_nmos w=3.7u l=0.13u ng=5 m=1
R0 n1 PAD VSS rppd w=1u l=4.4u m=1
.ENDS
