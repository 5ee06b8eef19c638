// gsl_mux2_2: behavioural model, 2:1 multiplexer
module gsl_mux2_2 (input A0, input A1, input S, output X);
  assign X = S ? A1 : A0;
endmodule
