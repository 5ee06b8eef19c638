# PRE_FLOORPLAN_TCL, POST_PDN_TCL: the hand-written netlist is the design. Every instance is
# dont_touch (floorplan's eliminate_dead_logic would drop all but one tri-state driver of a shared
# line; the resizer would remove or resize buffers), except during the PDN step (release.tcl).
foreach inst [[ord::get_db_block] getInsts] { $inst setDoNotTouch 1 }
