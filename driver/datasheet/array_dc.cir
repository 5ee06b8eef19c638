* gaslice driver datasheet: the m=k model against the array, DC, corner @CORNER@ (expanded by
* src/driver/datasheet.cpp). Xm<L>: the extracted slice with m=k (the model of the eye bench, on its own
* supplies: the static levels and supply currents of the datasheet); Xa<L>: the extracted array with slices
* 0..k-1 enabled. Data held high (h) or low (l); each output into @RT@ ohm to VDD/2 (at DC the line is a wire).
.lib cornerMOSlv.lib @MOS@
.lib cornerRES.lib @RES@
.include @SLICE@
.include @ARRAY@
.temp @T@
.option noinit
.option rshunt=1e12
Vdd vdd 0 @V@
Eh half 0 vdd 0 0.5
*@begin leg
Vxm@L@ vxm@L@ 0 @V@
Vpm@L@ vpm@L@ 0 @V@
@MLINE@
Rm@L@ m@L@ half @RT@
@ALINE@
Ra@L@ a@L@ half @RT@
*@end leg
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
op
wrdata @FILE@ v(mh) v(ml) v(ah) v(al) i(vxmh) i(vxml) i(vpmh) i(vpml)
.endc
.end
