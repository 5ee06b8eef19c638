# POST_CTS_TCL: the constraints again (cts_pre.tcl took the clock out for the CTS step), so
# 4_cts.sdc and the later steps have them (SDC_FILE is not kept for the CTS step; the file beside this one).
read_sdc [file join [file dirname [info script]] constraint.sdc]
