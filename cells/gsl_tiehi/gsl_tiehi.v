// gsl_tiehi: constant 1
module gsl_tiehi (output HI);
  assign HI = 1'b1;
endmodule
