# every placed cell, taps and fill included, for the gate-level SPICE
write_verilog [file join $::env(RESULTS_DIR) 6_final_cells.v]

source [file join [file dirname [info script]] corner_slack.tcl]
