// gsl_pdrv: behavioural model, driver-slice predriver (both switches off when EN = 0)
module gsl_pdrv (input D, input EN, output PU_B, output PD);
  assign PU_B = ~(D & EN);
  assign PD = ~D & EN;
endmodule
