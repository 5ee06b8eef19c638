// gsl_buf_1: behavioural model (X = A)
module gsl_buf_1 (input A, output X);
  assign X = A;
endmodule
