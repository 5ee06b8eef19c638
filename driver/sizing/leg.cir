* gaslice driver sizing: the chosen slice legs at one corner (@MOS@, @RES@), every code k = 1..n.
* k identical legs in parallel into 50 ohm to VDD/2 equal one leg into k*50 ohm; the probe current
* dI/k is injected at the output node t. Z(k) = -dV(t)/dI(driver) / k, the driver's own slope.
.lib cornerMOSlv.lib @MOS@
.lib cornerRES.lib @RES@
.option noinit
Vdd vdd 0 1.2
Eh half 0 vdd 0 0.5
Vdi di 0 0
*@begin pu
* pull-up, code @K@: VDD - pmos switch - x - resistor - o - ammeter - t - k*50 ohm - VDD/2
XP@I@ x@I@ 0 vdd vdd sg13_lv_pmos w=@WP@u l=@LP@u ng=@NGP@
XR@I@ x@I@ o@I@ 0 @RTYPE@ w=@RW@u l=@RLPU@u
Vm@I@ o@I@ t@I@ 0
Rt@I@ t@I@ half @RT@
G@I@ 0 t@I@ di 0 @GM@
*@end pu
*@begin pd
* pull-down, code @K@: t - ammeter - o - resistor - x - nmos switch - VSS
Vm@I@ o@I@ t@I@ 0
XR@I@ o@I@ x@I@ 0 @RTYPE@ w=@RW@u l=@RLPD@u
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
