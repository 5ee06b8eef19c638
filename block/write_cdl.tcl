# Write the routed block's netlist as CDL (the LVS reference): OpenROAD's write_cdl over the final
# .odb, with the cells' own hand-written CDLs as masters, then the masters prepended so the file is
# self-contained. Run: openroad -no_init -exit block/write_cdl.tcl with GSL_ODB and GSL_CDL set.
read_db $::env(GSL_ODB)
set masters [lsort [glob $::env(GSL_CELLS)/*/*.cdl]]
write_cdl -include_fillers -masters $masters $::env(GSL_CDL).top
set out [open $::env(GSL_CDL) w]
foreach f [concat $masters [list $::env(GSL_CDL).top]] {
  set in [open $f]; puts $out [read $in]; close $in
}
close $out
file delete $::env(GSL_CDL).top
