// gsl_fill_1: no logic
module gsl_fill_1 ();
endmodule
