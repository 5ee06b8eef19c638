# POST_TAPCELL_TCL: the driver segments (gsl_segpu, gsl_segpd) take their supply from their own
# Metal3 stripes VDDX / VSSX (the driver's supply, apart from the logic's VDD / VSS). They are placed
# fixed (FIRM), abutted, in the top row after its first tap, so their stripes join; each supply then gets
# a Metal4 strap from its stripe (Via3) up to the die's top edge, where it is a block pin.
set block [ord::get_db_block]
set tech [[ord::get_db] getTech]
set m4 [$tech findLayer Metal4]
set via [$tech findVia Via3_XX]
set segs [list]
foreach inst [$block getInsts] {
  if { [regexp {^gsl_seg(pu|pd)$} [[$inst getMaster] getName]] } { lappend segs $inst }
}
if { [llength $segs] == 0 } { return }
set segs [lsort -command {apply {{a b} {string compare [$a getName] [$b getName]}}} $segs]
set row [lindex [lsort -integer -decreasing -index 0 \
  [lmap r [$block getRows] {list [lindex [$r getOrigin] 1] $r}]] 0 1]
lassign [$row getOrigin] x y
set x [expr {$x + [[[ord::get_db] findMaster gsl_tap] getWidth]}]
foreach inst $segs {
  $inst setOrient [$row getOrient]
  $inst setLocation $x $y
  $inst setPlacementStatus FIRM
  set x [expr {$x + [[$inst getMaster] getWidth]}]
}
set ytop [[$block getDieArea] yMax]
set strap [ord::microns_to_dbu 1.0]
foreach {netname type} {VDDX POWER VSSX GROUND} k {0 1} {
  set net [$block findNet $netname]
  if { $net == "NULL" } { set net [odb::dbNet_create $block $netname] }
  $net setSpecial
  $net setSigType $type
  # the strap stands 2 um inside segment k, over that segment's stripe (the pin's box)
  set inst [lindex $segs $k]
  set bb [[$inst findITerm $netname] getBBox]
  set xc [expr {[[$inst getBBox] xMin] + [ord::microns_to_dbu 2.0]}]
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
