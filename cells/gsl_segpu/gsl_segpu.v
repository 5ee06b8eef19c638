// gsl_segpu: behavioural model, pull-up driver segment (PAD high through the series resistor when EN_B = 0)
module gsl_segpu (input EN_B, output PAD);
  assign PAD = EN_B ? 1'bz : 1'b1;
endmodule
