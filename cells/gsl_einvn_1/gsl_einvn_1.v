// gsl_einvn_1: behavioural model, tri-state inverter with active-low enable
module gsl_einvn_1 (input A, input TE_B, output Z);
  assign Z = TE_B ? 1'bz : ~A;
endmodule
