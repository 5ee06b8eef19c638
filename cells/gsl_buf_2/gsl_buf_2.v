// gsl_buf_2: behavioural model (X = A)
module gsl_buf_2 (input A, output X);
  assign X = A;
endmodule
