// gsl_latn_1: behavioural model, D latch transparent while GN = 0 (Q = D), holding while GN = 1
module gsl_latn_1 (input D, input GN, output reg Q);
  always @(D or GN)
    if (!GN) Q = D;
endmodule
