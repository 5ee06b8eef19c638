# Write the routed block's netlist as CDL (the LVS reference): OpenROAD's write_cdl over the final
# .odb, with the cells' own hand-written CDLs as masters, then the masters prepended so the file is
# self-contained (their .INCLUDE lines dropped: every cell's CDL is in it once).
# Run: openroad -no_init -exit block/write_cdl.tcl with GSL_ODB, GSL_CELLS (cells/) and GSL_CDL set.
read_db $::env(GSL_ODB)
set masters [lsort [glob $::env(GSL_CELLS)/*/*.cdl]]
write_cdl -include_fillers -masters $masters $::env(GSL_CDL).top
set out [open $::env(GSL_CDL) w]
foreach f [concat $masters [list $::env(GSL_CDL).top]] {
  set in [open $f]
  foreach line [split [read $in] "\n"] {
    if { ![regexp -nocase {^\s*\.include\s} $line] } { puts $out $line }
  }
  close $in
}
close $out
file delete $::env(GSL_CDL).top
