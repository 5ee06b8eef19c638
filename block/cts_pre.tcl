# PRE_CTS_TCL: the clock ck of gsl_block drives two clock pins (u_ser, u_lat) straight from its port,
# and the block keeps its hand-written netlist (every instance dont_touch, no kit cell), so it gets no
# clock tree: the clock is taken out of the constraints for the CTS step only (CTS then finds no
# clock net to buffer) and cts_post.tcl reads block/constraint.sdc again. The block is timed with an
# ideal clock (block/sta.tcl).
foreach c [all_clocks] {
  if {[llength [get_property $c sources]] > 0} { delete_clock $c }
}
