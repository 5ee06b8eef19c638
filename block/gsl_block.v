// gsl_block: a small serial-link transmitter slice built from gaslice cells only, hand-instantiated
// (read by the flow as its synthesised netlist), so that every row cell of cells/ORDER is placed,
// routed, timed and checked in a real OpenROAD block. gsl_tap and gsl_fill_* are added by the flow.
//
// Two data lanes, each a 2:1 serialiser (mux2) of two bits chosen by sel; a third mux2 serialises a
// tied 0/1 pair into a training pattern that toggles with sel. Lane 0 drives out0 through an
// inverter chain (1 -> 2 -> 4), lane 1 drives out1 through buffers (1 -> 4). Six tri-state taps,
// each with its own active-low enable, share two lines: line0 (einvn_1, ebufn_1, einvn_2) and
// line1 (ebufn_2, einvn_4, ebufn_4). Lane 0 also drives the pad, enabled by drv_en: a predriver
// (gsl_pdrv) gates one pull-up and one pull-down driver segment (gsl_segpu / gsl_segpd), and a whole
// driver slice (gsl_slice: its own tap, predriver and segments) drives the same pad in parallel, so
// pad = drv_en ? m0 : z. Segments and slice are supplied from the driver supply VDDX / VSSX (block
// pins, wired by segments.tcl). A 4:1 mux picks one of the four data bits by sel and sel1 onto out2;
// its S1 comes through the unbuffered TG mux gsl_tgmux2 from the tie cells (s1 = sel1), which drives
// only gates.
// A clocked lane on ck: the serialiser gsl_ser2_1 sends d1a while ck = 0 and d1b (held by its latch
// from the rising edge) while ck = 1 onto outs; the latch gsl_latn_1 (transparent while ck = 0)
// holds the low-half bit of that stream over the high half, onto outq.
//
// One instance line per cell: a new row cell joins the block with one line here
// (tests/cases/test_block_flow.sh requires every row cell of cells/ORDER but the ones it names).
module gsl_block (
  input  d0a, d0b, d1a, d1b,
  input  sel, sel1,
  input  [5:0] en_b,
  input  drv_en,
  input  ck,
  output out0, out1, out2,
  output outs, outq,
  output line0, line1,
  output pad
);
  wire s, s1, lo, hi, m0, m1, t, i1, i2, b1, pu_b, pd, m0d;
  wire sx;

  gsl_buf_2   u_sel  (.A(sel), .X(s));             // select fans out to four muxes
  gsl_tielo   u_lo   (.LO(lo));
  gsl_tiehi   u_hi   (.HI(hi));

  gsl_mux2_1  u_m0   (.A0(d0a), .A1(d0b), .S(s), .X(m0));   // lane 0 serialiser
  gsl_mux2_2  u_m1   (.A0(d1a), .A1(d1b), .S(s), .X(m1));   // lane 1 serialiser
  gsl_mux2_1  u_trn  (.A0(lo),  .A1(hi),  .S(s), .X(t));    // training pattern: t = s
  gsl_tgmux2  u_s1   (.A0(lo),  .A1(hi),  .S(sel1), .Y(s1)); // s1 = sel1, passed from the ties
  gsl_mux4_1  u_m4   (.A0(d0a), .A1(d0b), .A2(d1a), .A3(d1b), .S0(s), .S1(s1), .X(out2));

  gsl_inv_1   u_i1   (.A(m0), .Y(i1));             // lane 0: inverter chain to out0
  gsl_inv_2   u_i2   (.A(i1), .Y(i2));
  gsl_inv_4   u_i4   (.A(i2), .Y(out0));
  gsl_buf_1   u_b1   (.A(m1), .X(b1));             // lane 1: buffer chain to out1
  gsl_buf_4   u_b4   (.A(b1), .X(out1));

  gsl_einvn_1 u_tap0 (.A(i1), .TE_B(en_b[0]), .Z(line0));   // taps onto line0
  gsl_ebufn_1 u_tap1 (.A(b1), .TE_B(en_b[1]), .Z(line0));
  gsl_einvn_2 u_tap2 (.A(t),  .TE_B(en_b[2]), .Z(line0));
  gsl_ebufn_2 u_tap3 (.A(i2), .TE_B(en_b[3]), .Z(line1));   // taps onto line1
  gsl_einvn_4 u_tap4 (.A(b1), .TE_B(en_b[4]), .Z(line1));
  gsl_ebufn_4 u_tap5 (.A(t),  .TE_B(en_b[5]), .Z(line1));

  gsl_pdrv    u_pdrv (.D(m0), .EN(drv_en), .PU_B(pu_b), .PD(pd));   // voltage-mode driver: pad = m0
  gsl_segpu   u_pu   (.EN_B(pu_b), .PAD(pad));
  gsl_segpd   u_pd   (.EN(pd),     .PAD(pad));
  gsl_dly_1   u_dly  (.A(m0), .X(m0d));               // segment delay: the slice turns on one slew group later
  gsl_slice   u_slice (.D(m0d), .EN(drv_en), .PAD(pad));  // one slice in parallel

  gsl_ser2_1  u_ser  (.D0(d1a), .D1(d1b), .CK(ck), .X(sx));   // clocked lane: serialiser on ck
  gsl_buf_1   u_sb   (.A(sx), .X(outs));
  gsl_latn_1  u_lat  (.D(sx), .GN(ck), .Q(outq));             // the low-half bit, held while ck = 1
endmodule
