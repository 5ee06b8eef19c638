* gsl_drv8: eight driver slices (cells/gsl_slice) sharing PAD and the driver supply; slice k has
* data Dk and enable ENk. Hand-written; the slice's netlist is included, not repeated.
.INCLUDE ../gsl_slice/gsl_slice.cdl
.SUBCKT gsl_drv8 D0 D1 D2 D3 D4 D5 D6 D7 EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 PAD VDDX VSSX VDD VSS
XS0 D0 EN0 PAD VDDX VSSX VDD VSS gsl_slice
XS1 D1 EN1 PAD VDDX VSSX VDD VSS gsl_slice
XS2 D2 EN2 PAD VDDX VSSX VDD VSS gsl_slice
XS3 D3 EN3 PAD VDDX VSSX VDD VSS gsl_slice
XS4 D4 EN4 PAD VDDX VSSX VDD VSS gsl_slice
XS5 D5 EN5 PAD VDDX VSSX VDD VSS gsl_slice
XS6 D6 EN6 PAD VDDX VSSX VDD VSS gsl_slice
XS7 D7 EN7 PAD VDDX VSSX VDD VSS gsl_slice
.ENDS
