source [file join [file dirname [info script]] kb_cells.tcl]
hold_kb_instances cts_hold
