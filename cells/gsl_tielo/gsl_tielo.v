// gsl_tielo: constant 0
module gsl_tielo (output LO);
  assign LO = 1'b0;
endmodule
