# Power pins are joined first, because global_connect skips a dont_touch
# instance.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

source [file join [file dirname [info script]] kb_cells.tcl]
hold_kb_instances dont_touch
