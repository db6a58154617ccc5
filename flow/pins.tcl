# pins in the order that the macro wires them
set pin_size {0.28 1.0}
foreach {pin x} {pd 4.83 rst_n 8.51 ready 12.19 clk 15.87 run 19.55} {
  place_pin -pin_name $pin -layer met2 -location [list $x 0] -pin_size $pin_size -force_to_die_boundary
}
place_pin -pin_name bias_en -layer met2 -location {12.65 43.52} -pin_size $pin_size -force_to_die_boundary
