* gaslice impedance: output impedance per thermometer code of the FULL driver (n slices), measured on an
* EXTRACTED part of it (m slices, e.g. the tiled-driver lab's 8), corner @CORNER@. All m slices enabled;
* code c of the n-slice driver puts the same operating point on each slice when the m slices see the
* termination scaled by c/m: Rt = @RT@ * c / m from t to VDD/2 (the bench of array_z.cir otherwise:
* PAD through an ammeter Vm to t, +-dI injected at t, all data high (copy u) or low (copy d)).
* Z_n(c) = (m / c) * (-dV(t)/dI(Vm)).
.lib cornerMOSlv.lib @MOS@
.lib cornerRES.lib @RES@
.include @NETLIST@
.temp @T@
.option noinit
.option rshunt=1e12
Vdd vdd 0 @V@
Eh half 0 vdd 0 0.5
Vdi di 0 0
Ven en 0 @V@
*@begin side
@XLINE@
Vm@S@ o@S@ t@S@ 0
Rt@S@ t@S@ half @RT@
G@S@ 0 t@S@ di 0 @GM@
*@end side
.control
set wr_singlescale
set wr_vecnames
*@begin code
alter rtu = @RTC@
alter rtd = @RTC@
dc Vdi -1 1 1
wrdata @FILE@ v(tu) i(vmu) v(td) i(vmd)
*@end code
.endc
.end
