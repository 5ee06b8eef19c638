* gsl_fill_4: filler, 4 site(s), rails and wells only. Hand-written.
.SUBCKT gsl_fill_4 VDD VSS
.ENDS
