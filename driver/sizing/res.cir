* gaslice driver sizing: series-resistor candidates at one resistor corner (@RES@)
* Every candidate at two lengths, @VPROBE@ V across it, substrate terminal on ground.
.lib cornerRES.lib @RES@
.option noinit
VA a 0 @VPROBE@
*@begin item
Vm@I@ a r@I@ 0
XR@I@ r@I@ 0 0 @TYPE@ w=@W@u l=@L@u
*@end item
.control
set wr_singlescale
set wr_vecnames
*@begin point
option temp=@T@
dc VA @VPROBE@ @VPROBE@ 1
wrdata @FILE@ @VECS@
*@end point
.endc
.end
