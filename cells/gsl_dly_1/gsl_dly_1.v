// gsl_dly_1: behavioural model, segment delay cell (a buffer: X = A; its delay is the slew groups' spacing)
module gsl_dly_1 (input A, output X);
  assign X = A;
endmodule
