* gaslice zcode: output impedance of the EXTRACTED driver array per thermometer code, corner @CORNER@.
* The operating point of the sizing bench leg.cir, on the whole array: PAD through an ammeter Vm to the
* far end t, @RT@ ohm from t to VDD/2, +-dI (@GM@ A per volt of di) injected at t. Code k = slices 0..k-1
* enabled; all data high (copy u: pull-up, output high) or low (copy d: pull-down, output low).
* Z(k) = -dV(t)/dI(Vm), the driver's own small-signal slope.
* The codes may be split over several decks run side by side: a deck for codes k0+1.. starts with slices
* 0..k0-1 on (@E0@ of the en block).
.lib cornerMOSlv.lib @MOS@
.lib cornerRES.lib @RES@
.include @NETLIST@
.temp @T@
.option noinit
* 1 Gohm from every node to ground: changes an impedance of a few kohm by < 1e-5, and the tt operating
* point of the extracted array converges in about 5x fewer iterations than with 1e12 (measured 96 vs 525)
.option rshunt=1e9
Vdd vdd 0 @V@
Eh half 0 vdd 0 0.5
Vdi di 0 0
*@begin side
@XLINE@
Vm@S@ o@S@ t@S@ 0
Rt@S@ t@S@ half @RT@
G@S@ 0 t@S@ di 0 @GM@
*@end side
*@begin en
Venu@J@ enu@J@ 0 @E0@
Vend@J@ end@J@ 0 @E0@
*@end en
.control
set wr_singlescale
set wr_vecnames
*@begin code
alter venu@J@ dc=@V@
alter vend@J@ dc=@V@
dc Vdi -1 1 2
wrdata @FILE@ v(tu) i(vmu) v(td) i(vmd)
*@end code
.endc
.end
