// gsl_fill_4: no logic
module gsl_fill_4 ();
endmodule
