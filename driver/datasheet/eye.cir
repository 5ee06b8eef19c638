* gaslice driver datasheet: eye bench, corner @CORNER@, @RATE@ Gb/s (expanded by src/driver/datasheet.cpp).
* The driver at trim code k is the EXTRACTED slice (build/runs/gsl_slice/ext/cell.spice) instantiated with
* multiplicity m=k (the k enabled slices in parallel) and m=n-k disabled (EN, D low) on the same pad.
* Two legs, each on its own supplies so that their currents are measured apart: p driven with the data
* (PRBS), n with its complement (the differential pair p - n). Static levels: array_dc.cir.
* Each leg: PAD, pad capacitance @CPAD@, ideal lossless line Z0 @Z0@ ohm / @TD@, far end @RT@ ohm to VDD/2.
.lib cornerMOSlv.lib @MOS@
.lib cornerRES.lib @RES@
.include @NETLIST@
.temp @T@
.option noinit
.option rshunt=1e12
Vdd vdd 0 @V@
Eh half 0 vdd 0 0.5
Ven en 0 @V@
Vdatap dp 0 PWL(@PWLP@)
Vdatan dn 0 PWL(@PWLN@)
*@begin leg
Vx@L@ vx@L@ 0 @V@
Vp@L@ vp@L@ 0 @V@
@XLINE@
Cpad@L@ pad@L@ 0 @CPAD@
T@L@ pad@L@ 0 far@L@ 0 Z0=@Z0@ TD=@TD@
Rt@L@ far@L@ half @RT@
*@end leg
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran @STEP@ @STOP@ 0 @STEP@
wrdata @FILE@ v(farp) v(farn) i(vxp) i(vxn) i(vpp) i(vpn)
.endc
.end
