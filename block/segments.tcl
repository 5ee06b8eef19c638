# POST_TAPCELL_TCL: the cells on the driver supply (every master with a VDDX pin: gsl_segpu, gsl_segpd,
# gsl_slice, ...) take that supply from their own Metal3 stripes VDDX / VSSX (apart from the logic's
# VDD / VSS). They are placed fixed (FIRM), abutted in instance-name order, in the top row after its
# first tap, so their stripes join into one; each supply then gets a Metal4 strap from its stripe (Via3)
# up to the die's top edge, where it is a block pin.
# Taps: the row's taps under the group are removed and one gsl_tap is put right after the group. The
# segments are tapless and a slice carries its own tap at its left end, so name the instances so that
# tapless cells come first (gsl_block.v: u_pd, u_pu, then u_slice): every point is then within half a
# tap pitch of a tap (the kit DRC's latch-up rules check it on the routed block).
set block [ord::get_db_block]
set tech [[ord::get_db] getTech]
set m4 [$tech findLayer Metal4]
set via [$tech findVia Via3_XX]
set segs [list]
foreach inst [$block getInsts] {
  if { [[$inst getMaster] findMTerm VDDX] != "NULL" } { lappend segs $inst }
}
if { [llength $segs] == 0 } { return }
set segs [lsort -command {apply {{a b} {string compare [$a getName] [$b getName]}}} $segs]
set row [lindex [lsort -integer -decreasing -index 0 \
  [lmap r [$block getRows] {list [lindex [$r getOrigin] 1] $r}]] 0 1]
lassign [$row getOrigin] x0 y
set tap [[ord::get_db] findMaster gsl_tap]
set xs [expr {$x0 + [$tap getWidth]}]
set x $xs
foreach inst $segs {
  $inst setOrient [$row getOrient]
  $inst setLocation $x $y
  $inst setPlacementStatus FIRM
  set x [expr {$x + [[$inst getMaster] getWidth]}]
}
set xe $x
set xrow [expr {$x0 + [$row getSiteCount] * [[$row getSite] getWidth]}]
if { $xe + [$tap getWidth] > $xrow } {
  error "gaslice: the driver-supply cells ([expr {[ord::dbu_to_microns [expr {$xe - $xs}]]}] um) do not fit in the top row"
}
# the row's taps under the group go; one tap right after it
set after 0
foreach inst [$block getInsts] {
  if { [$inst getMaster] != $tap } { continue }
  lassign [$inst getLocation] tx ty
  if { $ty != $y } { continue }
  if { $tx == $xe } { set after 1; continue }
  if { $tx + [$tap getWidth] > $xs && $tx < $xe } {
    puts "gaslice: [$inst getName] under the driver cells removed"
    odb::dbInst_destroy $inst
  }
}
if { !$after } {
  set inst [odb::dbInst_create $block $tap "TAP_DRV_END"]
  $inst setOrient [$row getOrient]
  $inst setLocation $xe $y
  $inst setPlacementStatus FIRM
}
set ytop [[$block getDieArea] yMax]
set strap [ord::microns_to_dbu 1.0]
foreach {netname type} {VDDX POWER VSSX GROUND} k {0 1} {
  set net [$block findNet $netname]
  if { $net == "NULL" } { set net [odb::dbNet_create $block $netname] }
  $net setSpecial
  $net setSigType $type
  # the strap stands 2 um inside driver cell k (3 um further when there is only one), over its stripe
  set inst [lindex $segs [expr {min($k, [llength $segs] - 1)}]]
  set bb [[$inst findITerm $netname] getBBox]
  set xc [expr {[[$inst getBBox] xMin] + [ord::microns_to_dbu [expr {2.0 + ($k >= [llength $segs] ? 3.0 : 0.0)}]]}]
  set yc [expr {([$bb yMin] + [$bb yMax]) / 2}]
  set sw [odb::dbSWire_create $net ROUTED]
  odb::dbSBox_create $sw $m4 [expr {$xc - $strap / 2}] [$bb yMin] [expr {$xc + $strap / 2}] $ytop STRIPE
  foreach dx {-250 250} { odb::dbSBox_create $sw $via [expr {$xc + $dx}] $yc STRIPE }
  set bt [odb::dbBTerm_create $net $netname]
  $bt setSigType $type
  $bt setIoType INOUT
  set bp [odb::dbBPin_create $bt]
  odb::dbBox_create $bp $m4 [expr {$xc - $strap / 2}] [expr {$ytop - $strap}] [expr {$xc + $strap / 2}] $ytop
  $bp setPlacementStatus FIRM
  puts "gaslice: $netname strap at x [ord::dbu_to_microns $xc] um from [$inst getName] to the top edge"
}
