* gaslice driver sizing: on-state I-V of one switch finger at one MOS corner (@MOS@)
* NMOS: gate at VDD, source and bulk on ground, drain at vsw.
* PMOS: gate on ground, source and bulk at VDD, drain at VDD - vsw.
.lib cornerMOSlv.lib @MOS@
.option noinit
Vdd vdd 0 1.2
Vsw s 0 0
Vmn s dn 0
XN dn vdd 0 0 sg13_lv_nmos w=@WN@u l=@LN@u ng=1
Ep dp0 0 vdd s 1
Vmp dp dp0 0
XP dp 0 vdd vdd sg13_lv_pmos w=@WP@u l=@LP@u ng=1
.control
set wr_singlescale
set wr_vecnames
*@begin point
option temp=@T@
alter vdd dc=@V@
dc Vsw 0 @VSWMAX@ @VSWSTEP@
wrdata @FILE@ i(vmn) i(vmp)
*@end point
.endc
.end
