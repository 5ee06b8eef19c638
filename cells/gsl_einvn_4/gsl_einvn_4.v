// gsl_einvn_4: behavioural model, tri-state inverter with active-low enable
module gsl_einvn_4 (input A, input TE_B, output Z);
  assign Z = TE_B ? 1'bz : ~A;
endmodule
