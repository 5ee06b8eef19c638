// gsl_mux4_1: behavioural model, 4:1 multiplexer
module gsl_mux4_1 (input A0, input A1, input A2, input A3, input S0, input S1, output X);
  assign X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0);
endmodule
