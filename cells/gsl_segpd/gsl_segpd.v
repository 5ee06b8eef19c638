// gsl_segpd: behavioural model, pull-down driver segment (PAD low through the series resistor when EN = 1)
module gsl_segpd (input EN, output PAD);
  assign PAD = EN ? 1'b0 : 1'bz;
endmodule
