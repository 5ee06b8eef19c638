* gsl_fill_2: filler, 2 site(s), rails and wells only. Hand-written.
.SUBCKT gsl_fill_2 VDD VSS
.ENDS
