* gsl_fill_1: filler, 1 site(s), rails and wells only. Hand-written.
.SUBCKT gsl_fill_1 VDD VSS
.ENDS
