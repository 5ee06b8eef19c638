// gsl_tgmux2: behavioural model, unbuffered 2:1 multiplexer (transmission gates)
module gsl_tgmux2 (input A0, input A1, input S, output Y);
  assign Y = S ? A1 : A0;
endmodule
