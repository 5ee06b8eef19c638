// gsl_tap: no logic
module gsl_tap ();
endmodule
