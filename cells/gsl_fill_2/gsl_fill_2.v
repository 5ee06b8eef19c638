// gsl_fill_2: no logic
module gsl_fill_2 ();
endmodule
