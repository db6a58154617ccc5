# vesal_top layout: the core on top, phase generator and bias below it, one supply ring

set root [file dirname [file dirname [file normalize [info script]]]]
set outdir $root/build/gds
file mkdir $outdir
cd $outdir
source $root/layout/geometry.tcl

drc off
snap internal

# The blocks are read only, so that their own GDS is copied into ours as drawn.
gds readonly true
foreach block {vesal_core vesal_bias vesal_phases} {
    if {![file exists $outdir/$block.gds]} {
        puts "vesal_top: $outdir/$block.gds is missing, draw it with make gds-$block"
        quit -noprompt
    }
    gds read $outdir/$block.gds
}
load vesal_top

set width 201.86
set height 481.0

# Block origins in vesal_top. The bias is turned a quarter counter-clockwise,
# so its (x, y) lands at (bias_x - y, bias_y + x).
set core_x 100.93
set core_y 170.7
set phases_x 40.13
set phases_y 6.4
set bias_x 191.565
set bias_y 39.42

proc core {x y} { list [expr {$x + $::core_x}] [expr {$y + $::core_y}] }
proc phases {x y} { list [expr {$x + $::phases_x}] [expr {$y + $::phases_y}] }
proc bias {x y} { list [expr {$::bias_x - $y}] [expr {$::bias_y + $x}] }

proc place {cell orient x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell $orient
}

# Magic's 270 is a quarter turn counter-clockwise.
place vesal_core 0 5.7 170.8
place vesal_phases 0 33.93 6.2
place vesal_bias 270 100.45 6.2

# supply ring, VDD outside and VSS inside
foreach inset {0 2.0} {
    set x1 $inset
    set y1 $inset
    set x2 [expr {$width - $inset}]
    set y2 [expr {$height - $inset}]
    rect metal4 $x1 $y1 $x2 [expr {$y1 + 1.5}]
    rect metal4 $x1 [expr {$y2 - 1.5}] $x2 $y2
    rect metal4 $x1 $y1 [expr {$x1 + 1.5}] $y2
    rect metal4 [expr {$x2 - 1.5}] $y1 $x2 $y2
}
set vdd_ring 0.75
set vss_ring 2.75
set vdd_ring_top [expr {$height - 0.75}]
set vss_ring_top [expr {$height - 2.75}]

# phase lines, each straight up onto its own core track
set phase_ports {P1B 10.8 P1 14.0 P2 16.4 P2B 25.2 P1E 32.4 P1EB 38.8}
set phase_track {P1 1.3 P1B 1.9 P2 2.5 P2B 3.1 P1E 3.7 P1EB 4.3}
foreach {net x} $phase_ports {
    lassign [phases $x 159.185] px py
    set ty [lindex [core 0 [dict get $phase_track $net]] 1]
    vline metal3 $px $py [expr {$ty + 0.2}] 0.4
    via2 $px $ty
}

# Channel tracks on metal2 between the band and the core. OUTN shares a
# height with IBOTA, which ends before it starts. BIAS_EN runs on top, between
# the outputs and the core's phase tracks.
set track(IBCMFB) 166.6
set track(IBOTA) 167.3
set track(OUTN) 167.3
set track(OUTP) 168.7
set track(BIAS_EN) 170.1

# slot verticals between phases and bias
set slot(IBOTA) 92.85
set slot(IBCMFB) 93.85
set slot(VCM) 95.75
set slot(VSS) 97.15
set slot(VGCM) 98.55

# right column verticals
set column(BIAS_EN) 192.8
set column(OUTN) 193.6
set column(VSS) 194.4
set column(OUTP) 195.2
set column(VDD) 196.2

# metal4 lines of the channel: VCM and VGCM between two VSS shields
set shield_low 166.5
set reference_y 167.9
set shield_high 169.3

# core spines reach down to their tracks
foreach {net x} {IBCMFB -24 IBOTA -20 OUTP -3 OUTN 3 BIAS_EN 21} {
    lassign [core $x 0.1] sx sy
    vline metal3 $sx [expr {$track($net) - 0.2}] [expr {$sy + 0.2}] 0.4
    via2 $sx $track($net)
    set spine($net) $sx
}

# bias currents, straight across on metal3 and up the slot
foreach {net bx} {IBOTA -6.8 IBCMFB -5.2} {
    lassign [bias $bx 91.115] ex ey
    hline metal3 $ey [expr {$slot($net) - 0.2}] [expr {$ex + 0.2}] 0.4
    vline metal3 $slot($net) [expr {$ey - 0.2}] [expr {$track($net) + 0.2}] 0.4
    via2 $slot($net) $track($net)
    hline metal2 $track($net) [expr {$spine($net) - 0.2}] [expr {$slot($net) + 0.2}] 0.3
}

# VGCM, wide from just outside the bias
lassign [bias -1.0 91.115] ex ey
hline metal3 $ey [expr {$ex - 0.45}] [expr {$ex + 0.2}] 0.4
rect metal3 [expr {$slot(VGCM) - 0.6}] [expr {$ey - 0.6}] [expr {$ex - 0.45}] [expr {$ey + 0.6}]
vline metal3 $slot(VGCM) [expr {$ey - 0.6}] [expr {$reference_y + 0.2}] 1.2

# VCM jumps the shield and VGCM on metal2
lassign [bias 51.12 91.115] ex ey
set jump_x [expr {$ex - 0.7}]
hline metal3 $ey [expr {$jump_x + 0.2}] [expr {$ex + 0.2}] 0.4
rect metal3 [expr {$jump_x - 0.2}] [expr {$ey - 0.5}] [expr {$jump_x + 0.2}] [expr {$ey + 0.5}]
rect metal2 [expr {$slot(VCM) - 0.4}] [expr {$ey - 0.5}] [expr {$jump_x + 0.2}] [expr {$ey + 0.5}]
foreach dy {-0.3 0.3} {
    via2 $jump_x [expr {$ey + $dy}]
    via2 $slot(VCM) [expr {$ey + $dy}]
}
vline metal3 $slot(VCM) [expr {$ey - 0.6}] [expr {$reference_y + 0.2}] 1.2

# shield vertical, tied to the metal4 shields above
vline metal3 $slot(VSS) 36.0 [expr {$reference_y + 0.2}] 0.8
via3 $slot(VSS) $reference_y

foreach net {VCM VGCM} {
    via3 [expr {$slot($net) - 0.3}] $reference_y
    via3 [expr {$slot($net) + 0.3}] $reference_y
}

# VCM left to its channel, VGCM right to its own
set left_channel 4.6
set right_channel 197.26
lassign [core -92.48 213.855] vcm_end vcm_y
lassign [core 92.48 214.455] vgcm_end vgcm_y

hline metal4 $reference_y [expr {$left_channel - 0.6}] [expr {$slot(VCM) + 0.6}] 1.2
hline metal4 $reference_y [expr {$slot(VGCM) - 0.6}] [expr {$right_channel + 0.6}] 1.2
vline metal4 $left_channel [expr {$reference_y - 0.6}] [expr {$vcm_y + 1.05}] 1.2
vline metal4 $right_channel [expr {$reference_y - 0.6}] [expr {$vgcm_y + 1.05}] 1.2

# The track ends join their metal4 line through a via2 and a via3 beside it,
# not stacked.
foreach {x end y} [list $left_channel $vcm_end $vcm_y $right_channel $vgcm_end $vgcm_y] {
    hline metal2 $y [expr {min($x, $end) - 0.2}] [expr {max($x, $end) + 0.2}] 0.3
    via2 $x $y
    vline metal3 $x $y [expr {$y + 0.6}] 0.4
    via3 $x [expr {$y + 0.6}]
}

# VSS shields, to the ring on both sides and joined between VCM and VGCM
hline metal4 $shield_low 2.0 [expr {$width - 2.0}] 0.8
hline metal4 $shield_high [expr {$left_channel + 1.0}] [expr {$right_channel - 1.0}] 0.8
vline metal4 $slot(VSS) [expr {$shield_low - 0.4}] [expr {$shield_high + 0.4}] 0.8

# BIAS_EN: the port drops into the sequencer's column
set bias_en_x 20.0
set bias_en_port 150.0
lassign [bias -2.0 -0.2] ex ey
hline metal3 $ey [expr {$ex - 0.2}] [expr {$column(BIAS_EN) + 0.2}] 0.4
vline metal3 $column(BIAS_EN) [expr {$ey - 0.2}] [expr {$track(BIAS_EN) + 0.2}] 0.4
via2 $column(BIAS_EN) $track(BIAS_EN)
vline metal3 $bias_en_x $bias_en_port [expr {$track(BIAS_EN) + 0.2}] 0.4
via2 $bias_en_x $track(BIAS_EN)
hline metal2 $track(BIAS_EN) [expr {$bias_en_x - 0.2}] [expr {$column(BIAS_EN) + 0.2}] 0.3

# outputs to the bottom edge, a VSS line between them
foreach net {OUTP OUTN} {
    hline metal2 $track($net) [expr {$spine($net) - 0.2}] [expr {$column($net) + 0.2}] 0.3
    via2 $column($net) $track($net)
    vline metal3 $column($net) 0 [expr {$track($net) + 0.2}] 0.4
}
vline metal3 $column(VSS) [expr {$vss_ring - 0.55}] [expr {$shield_low + 0.4}] 0.4
via3 $column(VSS) $vss_ring
via3 $column(VSS) $shield_low

# INP and INN straight out to the edges
lassign [core -92.48 216.855] inp_end input_y
lassign [core 92.48 216.855] inn_end
hline metal2 $input_y 0 $inp_end 0.3
hline metal2 $input_y $inn_end $width 0.3

# core supplies: rails into the ring at the top, straps along the sides
set core_left 5.7
set core_right 196.16
set core_top 476.955
rect metal3 $core_left [expr {$core_top - 0.5}] [expr {$core_left + 2.0}] [expr {$vss_ring_top + 0.55}]
rect metal3 [expr {$core_right - 2.0}] [expr {$core_top - 0.5}] $core_right [expr {$vdd_ring_top + 0.55}]
foreach dx {0.5 1.5} {
    via3 [expr {$core_left + $dx}] $vss_ring_top
    via3 [expr {$core_right - $dx}] $vdd_ring_top
}
foreach y {190 230 270 310 350 430 466} {
    rect metal3 [expr {$vss_ring - 0.55}] [expr {$y - 1.0}] [expr {$core_left + 1.0}] [expr {$y + 1.0}]
    rect metal3 [expr {$core_right - 1.0}] [expr {$y - 1.0}] [expr {$width - $vdd_ring + 0.55}] [expr {$y + 1.0}]
    foreach dy {-0.5 0.5} {
        via3 $vss_ring [expr {$y + $dy}]
        via3 [expr {$width - $vdd_ring}] [expr {$y + $dy}]
    }
}

# The bias's VDD strap lies along its top edge. Metal4 carries it over the
# right column to a metal3 line that runs from the ring up into the core's rail.
lassign [bias 115.42 0.5] strap_x strap_y
rect metal4 [expr {$strap_x - 0.5}] [expr {$strap_y - 0.8}] [expr {$column(VDD) + 0.4}] [expr {$strap_y + 0.8}]
foreach dy {-0.4 0.4} {
    via3 $strap_x [expr {$strap_y + $dy}]
    via3 $column(VDD) [expr {$strap_y + $dy}]
}
vline metal3 $column(VDD) [expr {$vdd_ring - 0.45}] [expr {$core_y + 0.3}] 0.8
via3 $column(VDD) $vdd_ring

# bias VSS strap along its bottom edge, down to the ring
foreach x {112 132 168 184} {
    rect metal3 [expr {$x - 1.0}] [expr {$vss_ring - 0.55}] [expr {$x + 1.0}] 7.8
    via3 [expr {$x - 0.5}] $vss_ring
    via3 [expr {$x + 0.5}] $vss_ring
}

# phases supplies: VSS to the inner ring, VDD under it to the outer one
lassign [phases -5.2 0] phases_vss
lassign [phases 50.52 0] phases_vdd
rect metal3 [expr {$phases_vss - 1.0}] [expr {$vss_ring - 0.55}] [expr {$phases_vss + 1.0}] 6.8
rect metal3 [expr {$phases_vdd - 1.0}] [expr {$vdd_ring - 0.45}] [expr {$phases_vdd + 1.0}] 6.8
foreach dx {-0.5 0.5} {
    via3 [expr {$phases_vss + $dx}] $vss_ring
    via3 [expr {$phases_vdd + $dx}] $vdd_ring
}

# supply pins: a piece of the VDD ring, and a VSS stub under it to the edge
set vdd_pin 120.0
set vss_pin 146.0
rect metal3 $vss_pin 0 [expr {$vss_pin + 4.0}] 7.8
rect metal3 $vss_pin [expr {$vss_ring_top - 0.55}] [expr {$vss_pin + 4.0}] $height
foreach dx {0.5 1.5 2.5 3.5} {
    via3 [expr {$vss_pin + $dx}] $vss_ring
    via3 [expr {$vss_pin + $dx}] $vss_ring_top
}

# ports
foreach y [list 0 [expr {$height - 1.5}]] {
    box [um $vdd_pin] [um $y] [um [expr {$vdd_pin + 10.0}]] [um [expr {$y + 1.5}]]
    label VDD c metal4
}
port_label VSS metal3 [expr {$vss_pin + 2.0}] 0.2
port_label VSS metal3 [expr {$vss_pin + 2.0}] [expr {$height - 0.2}]
port_label VSS metal4 $vss_ring 240.0
port_label INP metal2 0.2 $input_y
port_label INN metal2 [expr {$width - 0.2}] $input_y
port_label OUTP metal3 $column(OUTP) 0.2
port_label OUTN metal3 $column(OUTN) 0.2
port_label BIAS_EN metal3 $bias_en_x [expr {$bias_en_port + 0.2}]
foreach {net x} {CLK -0.8 RUN -2.4} {
    lassign [phases $x -0.2] px py
    rect metal3 [expr {$px - 0.2}] $py [expr {$px + 0.2}] [expr {$py + 0.4}]
    port_label $net metal3 $px [expr {$py + 0.2}]
}

gds write $outdir/vesal_top.gds

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "vesal_top: %.2f x %.2f um" [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]
quit -noprompt
