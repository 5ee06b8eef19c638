// gsl_ser2_1: behavioural model, clocked 2:1 serialiser. D0, D1 half-rate, launched after the rising
// edge of CK. D1 is held by a latch transparent while CK = 0; X = D0 while CK = 0, the held D1 while
// CK = 1, so X sends D0(k) in the low half and D1(k) in the following high half of CK.
module gsl_ser2_1 (input D0, input D1, input CK, output X);
  reg q1;
  always @(D1 or CK)
    if (!CK) q1 = D1;
  assign X = CK ? q1 : D0;
endmodule
