// gsl_inv_4: behavioural model (Y = !A)
module gsl_inv_4 (input A, output Y);
  assign Y = ~A;
endmodule
