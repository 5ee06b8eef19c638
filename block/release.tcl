# PRE_PDN_TCL: clear keep.tcl's dont_touch, as global_connect skips dont_touch instances.
foreach inst [[ord::get_db_block] getInsts] { $inst setDoNotTouch 0 }
