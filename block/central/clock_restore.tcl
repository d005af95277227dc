# The flow's global route step defines the clock again by its period alone,
# which loses the short high phase, so the block's constraints are read again.
read_sdc [file join [file dirname [info script]] central.sdc]
set_propagated_clock [all_clocks]
