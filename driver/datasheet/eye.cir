* gaslice driver datasheet: eye bench, corner @CORNER@, @RATE@ Gb/s, @FRONT@ (expanded by src/driver/datasheet.cpp).
* The driver at trim code k: the EXTRACTED slice (build/runs/gsl_slice/ext/cell.spice) instantiated with
* multiplicity m (the enabled slices of a group in parallel) beside the disabled slices (EN low) on the same pad.
* Front end "slew groups" (driver/slew.conf, G = 2, slices interleaved even / odd): per group a two-level tree of
* the extracted gsl_buf_4 (a root driving fanout_leaves leaves, the leaves one instance with m=, outputs joined);
* the ideal data source drives group 0's root and the extracted gsl_dly_1, whose output drives group 1's root;
* the leaves drive the D pins of every slice of their group (m = ceil(k/2) / floor(k/2) enabled, the rest of
* the group disabled). Front end "ideal": the source straight into the enabled slices' D, the disabled ones
* with D low (the bench of the datasheet before the front end; kept as the reference).
* Two legs, each on its own supplies so that their currents are measured apart: p driven with the data
* (PRBS), n with its complement (the differential pair p - n); the front end of a leg is on its VDD.
* Each leg: PAD, pad capacitance @CPAD@, ideal lossless line Z0 @Z0@ ohm / @TD@, far end @RT@ ohm to VDD/2.
* Static levels: array_dc.cir. PROBES: with the front end, leg p's two group data nets (the slices' D pins).
.lib cornerMOSlv.lib @MOS@
.lib cornerRES.lib @RES@
@INCLUDES@
.temp @T@
.option noinit
* rshunt 1e9 (1 GOhm from every node to ground; the DC bench keeps 1e12): the disabled slices' D pins toggle with
* their group's data, and nodes of theirs that only off devices reach (the NOR's stacked PMOS) stopped ngspice
* ("timestep too small", tt 6 Gb/s) at 1e12; 1 GOhm on a node of a few fF is a time constant of microseconds
* against runs of at most 150 ns, and about 1 nA per node against the milliamperes measured.
.option rshunt=1e9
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
wrdata @FILE@ v(farp) v(farn) i(vxp) i(vxn) i(vpp) i(vpn)@PROBES@
.endc
.end
