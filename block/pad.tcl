# PRE_DETAIL_PLACE_TCL: one free site left and right of every placed logic cell. Two abutted cells
# with Metal2 pins on their edge tracks (gsl_mux2_1's X beside gsl_mux4_1's S0, or beside
# gsl_mux2_2) left the detailed router one Metal2 spacing violation between the nets m0 and s, in
# two runs with gsl_mux4_1 in the block. Per master, not global: the driver-supply cells (a VDDX pin,
# placed abutted and FIRM by segments.tcl), the tap and the fillers keep no padding.
set pad_masters [list]
foreach lib [[ord::get_db] getLibs] {
  foreach m [$lib getMasters] {
    set n [$m getName]
    if { ![string match gsl_* $n] || [$m findMTerm VDDX] != "NULL" } { continue }
    if { $n == "gsl_tap" || [string match gsl_fill_* $n] } { continue }
    lappend pad_masters $n
  }
}
set_placement_padding -masters $pad_masters -left 1 -right 1
puts "gaslice: placement padding 1 site for [llength $pad_masters] masters"
