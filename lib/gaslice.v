// gaslice.v: the Verilog models of every gaslice cell, in cells/ORDER, collected from cells/<cell>/<cell>.v
// by `build/gaslice all` (src/views/liberty.cpp). Do not edit; edit the cell's own file.

// gsl_tap: no logic
module gsl_tap ();
endmodule

// gsl_fill_1: no logic
module gsl_fill_1 ();
endmodule

// gsl_fill_2: no logic
module gsl_fill_2 ();
endmodule

// gsl_fill_4: no logic
module gsl_fill_4 ();
endmodule

// gsl_tiehi: constant 1
module gsl_tiehi (output HI);
  assign HI = 1'b1;
endmodule

// gsl_tielo: constant 0
module gsl_tielo (output LO);
  assign LO = 1'b0;
endmodule

// gsl_inv_1: behavioural model (Y = !A)
module gsl_inv_1 (input A, output Y);
  assign Y = ~A;
endmodule

// gsl_inv_2: behavioural model (Y = !A)
module gsl_inv_2 (input A, output Y);
  assign Y = ~A;
endmodule

// gsl_inv_4: behavioural model (Y = !A)
module gsl_inv_4 (input A, output Y);
  assign Y = ~A;
endmodule

// gsl_buf_1: behavioural model (X = A)
module gsl_buf_1 (input A, output X);
  assign X = A;
endmodule

// gsl_buf_2: behavioural model (X = A)
module gsl_buf_2 (input A, output X);
  assign X = A;
endmodule

// gsl_buf_4: behavioural model (X = A)
module gsl_buf_4 (input A, output X);
  assign X = A;
endmodule

// gsl_mux2_1: behavioural model, 2:1 multiplexer
module gsl_mux2_1 (input A0, input A1, input S, output X);
  assign X = S ? A1 : A0;
endmodule

// gsl_mux2_2: behavioural model, 2:1 multiplexer
module gsl_mux2_2 (input A0, input A1, input S, output X);
  assign X = S ? A1 : A0;
endmodule

// gsl_einvn_1: behavioural model, tri-state inverter with active-low enable
module gsl_einvn_1 (input A, input TE_B, output Z);
  assign Z = TE_B ? 1'bz : ~A;
endmodule

// gsl_einvn_2: behavioural model, tri-state inverter with active-low enable
module gsl_einvn_2 (input A, input TE_B, output Z);
  assign Z = TE_B ? 1'bz : ~A;
endmodule

// gsl_einvn_4: behavioural model, tri-state inverter with active-low enable
module gsl_einvn_4 (input A, input TE_B, output Z);
  assign Z = TE_B ? 1'bz : ~A;
endmodule

// gsl_ebufn_1: behavioural model, tri-state buffer with active-low enable
module gsl_ebufn_1 (input A, input TE_B, output Z);
  assign Z = TE_B ? 1'bz : A;
endmodule

// gsl_ebufn_2: behavioural model, tri-state buffer with active-low enable
module gsl_ebufn_2 (input A, input TE_B, output Z);
  assign Z = TE_B ? 1'bz : A;
endmodule

// gsl_ebufn_4: behavioural model, tri-state buffer with active-low enable
module gsl_ebufn_4 (input A, input TE_B, output Z);
  assign Z = TE_B ? 1'bz : A;
endmodule

// gsl_segpu: behavioural model, pull-up driver segment (PAD high through the series resistor when EN_B = 0)
module gsl_segpu (input EN_B, output PAD);
  assign PAD = EN_B ? 1'bz : 1'b1;
endmodule

// gsl_segpd: behavioural model, pull-down driver segment (PAD low through the series resistor when EN = 1)
module gsl_segpd (input EN, output PAD);
  assign PAD = EN ? 1'b0 : 1'bz;
endmodule

// gsl_pdrv: behavioural model, driver-slice predriver (both switches off when EN = 0)
module gsl_pdrv (input D, input EN, output PU_B, output PD);
  assign PU_B = ~(D & EN);
  assign PD = ~D & EN;
endmodule

// gsl_slice: behavioural model, one driver slice (PAD = D through the series resistors when EN = 1)
module gsl_slice (input D, input EN, output PAD);
  assign PAD = EN ? D : 1'bz;
endmodule

// gsl_drv8: behavioural model, eight driver slices on one PAD (the enabled slices must agree)
module gsl_drv8 (input [7:0] D, input [7:0] EN, output PAD);
  genvar k;
  generate for (k = 0; k < 8; k = k + 1) begin : s
    assign PAD = EN[k] ? D[k] : 1'bz;
  end endgenerate
endmodule
