// gsl_inv_1: behavioural model (Y = !A)
module gsl_inv_1 (input A, output Y);
  assign Y = ~A;
endmodule
