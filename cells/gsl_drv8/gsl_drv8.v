// gsl_drv8: behavioural model, eight driver slices on one PAD (the enabled slices must agree)
module gsl_drv8 (input [7:0] D, input [7:0] EN, output PAD);
  genvar k;
  generate for (k = 0; k < 8; k = k + 1) begin : s
    assign PAD = EN[k] ? D[k] : 1'bz;
  end endgenerate
endmodule
