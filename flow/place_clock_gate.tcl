# The clock gate sits right over the clk pin, because CLK charges its wire
# every cycle even in power-down, so that wire must stay a few microns long.
set block [ord::get_db_block]
set gate [$block findInst clock_gate]
if { $gate == "NULL" } {
  error "there is no instance clock_gate to place"
}
set dbu [$block getDbUnitsPerMicron]
$gate setOrient R0
$gate setLocation [expr { round(15.64 * $dbu) }] [expr { round(2.72 * $dbu) }]
$gate setPlacementStatus FIRM
