// gsl_buf_4: behavioural model (X = A)
module gsl_buf_4 (input A, output X);
  assign X = A;
endmodule
