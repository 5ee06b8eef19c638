* gaslice driver sizing: the chosen slice legs at one corner (@MOS@, @RES@), every code k = 1..n.
* Each leg has its layout wiring in series (sizing.in pu_wire_ohm / pd_wire_ohm), the whole array the shared
* output bus (bus_ohm). k identical legs in parallel behind the bus into 50 ohm to VDD/2 equal one leg into
* k*bus + k*50 ohm (@RB@ = k*bus); the probe current dI/k is injected at the output node t.
* Z(k) = -dV(t)/dI(driver) / k = Z_leg / k + bus, the driver's own slope.
.lib cornerMOSlv.lib @MOS@
.lib cornerRES.lib @RES@
.option noinit
Vdd vdd 0 1.2
Eh half 0 vdd 0 0.5
Vdi di 0 0
*@begin pu
* pull-up, code @K@: VDD - pmos switch - x - resistor - r - wiring - b - k*bus - o - ammeter - t - k*50 ohm - VDD/2
XP@I@ x@I@ 0 vdd vdd sg13_lv_pmos w=@WP@u l=@LP@u ng=@NGP@
XR@I@ x@I@ r@I@ 0 @RTYPE@ w=@RW@u l=@RLPU@u
Rw@I@ r@I@ b@I@ @RWPU@
Rb@I@ b@I@ o@I@ @RB@
Vm@I@ o@I@ t@I@ 0
Rt@I@ t@I@ half @RT@
G@I@ 0 t@I@ di 0 @GM@
*@end pu
*@begin pd
* pull-down, code @K@: t - ammeter - o - k*bus - b - wiring - r - resistor - x - nmos switch - VSS
Vm@I@ o@I@ t@I@ 0
Rb@I@ o@I@ b@I@ @RB@
Rw@I@ b@I@ r@I@ @RWPD@
XR@I@ r@I@ x@I@ 0 @RTYPE@ w=@RW@u l=@RLPD@u
XN@I@ x@I@ vdd 0 0 sg13_lv_nmos w=@WN@u l=@LN@u ng=@NGN@
Rt@I@ t@I@ half @RT@
G@I@ 0 t@I@ di 0 @GM@
*@end pd
.control
set wr_singlescale
set wr_vecnames
*@begin point
option temp=@T@
alter vdd dc=@V@
dc Vdi -1 1 1
wrdata @FILE@ @VECS@
*@end point
.endc
.end
