# vesal layout: vesal_top with the routed sequencer in its corner, pins on the boundary

set root [file dirname [file dirname [file normalize [info script]]]]
set outdir $root/build/gds
set lefdir $root/build/lef
file mkdir $outdir $lefdir
cd $outdir
source $root/layout/geometry.tcl

drc off
snap internal

gds readonly true
foreach file [list $outdir/vesal_top.gds $root/build/flow/vesal_sequencer.gds] {
    if {![file exists $file]} {
        puts "vesal: $file is missing, run make gds-vesal_top and make flow"
        quit -noprompt
    }
    gds read $file
}
load vesal

set width 201.86
set height 481.0

proc place {cell x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell 0
}

# The sequencer fills the hole that vesal_top leaves left of the phase
# generator, with the strip below it for CLK and RUN.
set seq_x 5.6
set seq_y 6.2
place vesal_top 0 0
place vesal_sequencer $seq_x $seq_y

proc seq {x y} { list [expr {$x + $::seq_x}] [expr {$y + $::seq_y}] }

# sequencer pins, centres on its bottom and top edges
foreach {net x} {pd 4.83 rst_n 8.51 ready 12.19 clk 15.87 run 19.55} {
    set pin_x($net) [lindex [seq $x 0] 0]
}
lassign [seq 12.65 43.52] bias_en_x bias_en_y

# digital pins straight down to the bottom edge
foreach net {pd rst_n ready clk} {
    vline metal2 $pin_x($net) 0 [expr {$seq_y + 0.5}] 0.28
}

# CLK and RUN to the phase generator along the strip, on metal2 under its VSS strap
set clk_y 4.3
set run_y 5.0
set phases_clk 39.33
set phases_run 37.73
vline metal2 $pin_x(run) [expr {$run_y - 0.15}] [expr {$seq_y + 0.5}] 0.28
hline metal2 $clk_y [expr {$pin_x(clk) - 0.14}] [expr {$phases_clk + 0.2}] 0.3
hline metal2 $run_y [expr {$pin_x(run) - 0.14}] [expr {$phases_run + 0.2}] 0.3
foreach {x y} [list $phases_clk $clk_y $phases_run $run_y] {
    via2 $x $y
    vline metal3 $x [expr {$y - 0.2}] [expr {$seq_y + 0.4}] 0.4
}

# BIAS_EN up the column to vesal_top's port
set column_x 20.0
set jog_y [expr {$bias_en_y + 1.3}]
vline metal2 $bias_en_x [expr {$bias_en_y - 0.5}] [expr {$jog_y + 0.15}] 0.28
hline metal2 $jog_y [expr {$bias_en_x - 0.14}] [expr {$column_x + 0.2}] 0.3
via2 $column_x $jog_y
vline metal3 $column_x [expr {$jog_y - 0.2}] 150.4 0.4

# Sequencer supplies. VSS straps run down onto the inner ring; VDD straps drop
# to metal3 above it and pass under it to the outer ring.
set vss_ring 2.75
set vdd_ring 0.75
foreach x {3.38 14.65} {
    set sx [lindex [seq $x 0] 0]
    rect metal4 [expr {$sx - 0.8}] 2.0 [expr {$sx + 0.8}] [expr {$seq_y + 0.5}]
}
foreach x {8.38 19.65} {
    set sx [lindex [seq $x 0] 0]
    rect metal4 [expr {$sx - 0.8}] 3.9 [expr {$sx + 0.8}] [expr {$seq_y + 0.5}]
    rect metal3 [expr {$sx - 0.8}] [expr {$vdd_ring - 0.45}] [expr {$sx + 0.8}] 4.7
    foreach dx {-0.4 0.4} {
        via3 [expr {$sx + $dx}] 4.3
        via3 [expr {$sx + $dx}] $vdd_ring
    }
}

# pins, each a tab of the wire that reaches the edge
proc pin {name layer x1 y1 x2 y2 index class use} {
    rect $layer $x1 $y1 $x2 $y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
    port class $class
    port use $use
}

set input_y 387.555
pin VDD metal4 120.0 0 130.0 1.5 1 inout power
pin VDD metal4 120.0 [expr {$height - 1.5}] 130.0 $height 1 inout power
pin VSS metal3 146.0 0 150.0 1.0 2 inout ground
pin VSS metal3 146.0 [expr {$height - 1.0}] 150.0 $height 2 inout ground
pin CLK metal2 [expr {$pin_x(clk) - 0.14}] 0 [expr {$pin_x(clk) + 0.14}] 0.6 3 input signal
pin PD metal2 [expr {$pin_x(pd) - 0.14}] 0 [expr {$pin_x(pd) + 0.14}] 0.6 4 input signal
pin RST_N metal2 [expr {$pin_x(rst_n) - 0.14}] 0 [expr {$pin_x(rst_n) + 0.14}] 0.6 5 input signal
pin INP metal2 0 [expr {$input_y - 0.15}] 0.6 [expr {$input_y + 0.15}] 6 input signal
pin INN metal2 [expr {$width - 0.6}] [expr {$input_y - 0.15}] $width [expr {$input_y + 0.15}] 7 input signal
pin OUTP metal3 195.0 0 195.4 0.6 8 output signal
pin OUTN metal3 193.4 0 193.8 0.6 9 output signal
pin READY metal2 [expr {$pin_x(ready) - 0.14}] 0 [expr {$pin_x(ready) + 0.14}] 0.6 10 output signal

# nets that the benches probe
port_label RUN metal2 [expr {$pin_x(run) + 2.0}] $run_y
port_label BIAS_EN metal3 $column_x 100.0

gds write $outdir/vesal.gds
lef write $lefdir/vesal.lef -hide -pinonly

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "vesal: %.2f x %.2f um" [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]
quit -noprompt
