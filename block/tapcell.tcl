# TAPCELL_TCL for gaslice rows. Cells are tapless; gsl_tap ties NWell and substrate. Each row gets a
# tap at its left end and then every GSL_TAP_PITCH (tap_max_pitch of tech/gaslice.tmpl, the largest
# centre-to-centre spacing the template allows), plus one at its right end when the last tap is more
# than half a pitch from it: no point of a row is farther than pitch/2 from a tap of its own row.
# (OpenROAD's tapcell checkerboard left some rows without a tap on a short row, hence this loop.)
set block [ord::get_db_block]
# initialize_floorplan also lays rows of the kit's CoreSite (same size, from the platform's stdcell
# LEF) over ours; they are removed so every cell sits on our site.
foreach row [$block getRows] {
  if { [[$row getSite] getName] != $::env(PLACE_SITE) } { odb::dbRow_destroy $row }
}
cut_rows
set master [[ord::get_db] findMaster gsl_tap]
set pitch [ord::microns_to_dbu $::env(GSL_TAP_PITCH)]
set n 0
foreach row [$block getRows] {
  set sw [[$row getSite] getWidth]
  lassign [$row getOrigin] x0 y
  set last [expr {$x0 + ([$row getSiteCount] * $sw) - [$master getWidth]}]
  set xs {}
  for {set x $x0} {$x <= $last} {incr x $pitch} { lappend xs $x }
  if { $last - [lindex $xs end] > $pitch / 2 } { lappend xs $last }
  foreach x $xs {
    set inst [odb::dbInst_create $block $master "TAP_[$row getName]_$n"]
    $inst setOrient [$row getOrient]
    $inst setLocation $x $y
    $inst setPlacementStatus FIRM
    incr n
  }
}
puts "gaslice: placed $n gsl_tap (pitch $::env(GSL_TAP_PITCH) um)"
