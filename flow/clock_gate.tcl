# vesal_clock_gate onto the kit's integrated clock gate
techmap -map [file join [file dirname [info script]] clock_gate_map.v]
select -assert-count 1 vesal_sequencer/t:sky130_fd_sc_hd__dlclkp_1
select -assert-none vesal_sequencer/t:vesal_clock_gate
