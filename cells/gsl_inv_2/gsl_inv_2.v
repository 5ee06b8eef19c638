// gsl_inv_2: behavioural model (Y = !A)
module gsl_inv_2 (input A, output Y);
  assign Y = ~A;
endmodule
