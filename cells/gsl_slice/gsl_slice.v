// gsl_slice: behavioural model, one driver slice (PAD = D through the series resistors when EN = 1)
module gsl_slice (input D, input EN, output PAD);
  assign PAD = EN ? D : 1'bz;
endmodule
