# vesal_phases layout: delay block at the bottom, logic rows, the six drivers on top

set root [file dirname [file dirname [file normalize [info script]]]]
set outdir $root/build/gds
file mkdir $outdir
cd $outdir
source $root/layout/geometry.tcl

drc off
snap internal
cellname rename (UNNAMED) vesal_phases

# MOS sizes, keyed by the schematic's instance names: finger width, L and
# the schematic's m. Below L = 0.26 the generator alternates the gate
# contacts between the ends of the fingers, so every finger is a generator
# cell of its own.
#   key            type w     l     units
set sizes {
    XGATEPC        p    4     0.25  1
    XGATEPR        p    1.5   0.25  1
    XGATENR        n    1     0.15  1
    XGATENC        n    1     0.15  1
    XCLOCKP        p    3     0.25  1
    XCLOCKN        n    3     0.15  1
    XEARLYPC       p    4     0.25  3
    XEARLYPR       p    5     0.25  2
    XEARLYPP       p    2     0.25  1
    XEARLYNP       n    3     0.15  2
    XEARLYNR       n    3     0.15  2
    XEARLYNC       n    3     0.15  2
    XLEADCHG       p    4     0.25  2
    XLEADDIS       n    2     0.15  1
    XLEADCAP       p    1.4   1.4   1
    XLEADDETP      p    4     0.25  1
    XLEADDETN      n    4     0.15  1
    XLATE1P        p    1.5   0.7   1
    XLATE1N        n    0.42  0.15  1
    XLATE2P        p    1.5   0.25  1
    XLATE2N        n    0.42  0.15  1
    XLATE3P        p    5     0.25  1
    XLATE3N        n    1.5   0.15  1
    XAUTOZEROPC    p    9     0.25  2
    XAUTOZEROPL    p    1.5   0.25  1
    XAUTOZERONC    n    5     0.15  1
    XAUTOZERONL    n    5     0.15  1
    XHOLDENDCHG    p    2     0.25  1
    XHOLDENDDIS    n    1     0.15  1
    XHOLDENDCAP    p    1.4   1.4   2
    XHOLDENDDETP   p    1.5   0.25  1
    XHOLDENDDETN   n    0.5   0.15  1
    XHOLDENDBUF1P  p    3     0.25  1
    XHOLDENDBUF1N  n    1     0.15  1
    XHOLDENDBUF2P  p    3     0.25  3
    XHOLDENDBUF2N  n    3     0.15  1
    XCLEARCHG      p    4     0.25  2
    XCLEARDIS      n    2     0.15  1
    XCLEARCAP      p    1.4   1.4   1
    XCLEARDETP     p    3     0.25  1
    XCLEARDETN     n    4     0.15  1
    XCLEARBUFP     p    5     0.25  3
    XCLEARBUFN     n    3     0.15  1
    XHOLDPO        p    5     0.25  2
    XHOLDPC        p    1.5   0.25  1
    XHOLDPR        p    3     0.25  1
    XHOLDNR        n    3     0.15  3
    XHOLDNO        n    3     0.15  3
    XHOLDNC        n    3     0.15  3
    XP1EBUFP       p    7     0.25  1
    XP1EBUFN       n    5     0.15  1
    XP1EDRVP       p    9     0.25  2
    XP1EDRVN       n    4     0.15  3
    XP1EBDRVP      p    9     0.25  4
    XP1EBDRVN      n    3     0.15  2
    XP1PREP        p    7     0.25  2
    XP1PREN        n    1.8   0.15  1
    XP1PASSN       n    2.5   0.15  1
    XP1PASSP       p    5     0.25  1
    XP1BDRVP       p    9     0.25  4
    XP1BDRVN       n    3     0.15  2
    XP1DRVP        p    9     0.25  4
    XP1DRVN        n    3     0.15  3
    XP2PREP        p    7     0.25  2
    XP2PREN        n    1.8   0.15  1
    XP2PASSN       n    2.5   0.15  1
    XP2PASSP       p    5     0.25  1
    XP2BDRVP       p    9     0.25  4
    XP2BDRVN       n    3     0.15  2
    XP2DRVP        p    9     0.25  4
    XP2DRVN        n    3     0.15  2
}

# Connections from the schematic (D G S B)
set conn {
    XGATEPC        {CLOCK_N CLK VDD VDD}
    XGATEPR        {CLOCK_N RUN VDD VDD}
    XGATENR        {CLOCK_N RUN GATE_MID VSS}
    XGATENC        {GATE_MID CLK VSS VSS}
    XCLOCKP        {CLOCK CLOCK_N VDD VDD}
    XCLOCKN        {CLOCK CLOCK_N VSS VSS}
    XEARLYPC       {EARLY_N CLK VDD VDD}
    XEARLYPR       {EARLY_N RUN VDD VDD}
    XEARLYPP       {EARLY_N P1 VDD VDD}
    XEARLYNP       {EARLY_N P1 EARLY_MID1 VSS}
    XEARLYNR       {EARLY_MID1 RUN EARLY_MID2 VSS}
    XEARLYNC       {EARLY_MID2 CLK VSS VSS}
    XLEADCHG       {LEAD_TOP CLOCK VDD VDD}
    XLEADDIS       {LEAD_RC CLOCK VSS VSS}
    XLEADCAP       {VDD LEAD_RC VDD VDD}
    XLEADDETP      {CLOCK_LATE LEAD_RC VDD VDD}
    XLEADDETN      {CLOCK_LATE LEAD_RC VSS VSS}
    XLATE1P        {P2_DELAY1 P2 VDD VDD}
    XLATE1N        {P2_DELAY1 P2 VSS VSS}
    XLATE2P        {P2_DELAY2 P2_DELAY1 VDD VDD}
    XLATE2N        {P2_DELAY2 P2_DELAY1 VSS VSS}
    XLATE3P        {P2_CLEAR P2_DELAY2 VDD VDD}
    XLATE3N        {P2_CLEAR P2_DELAY2 VSS VSS}
    XAUTOZEROPC    {AUTOZERO_N CLOCK_LATE VDD VDD}
    XAUTOZEROPL    {AUTOZERO_N P2_CLEAR VDD VDD}
    XAUTOZERONC    {AUTOZERO_N CLOCK_LATE AUTOZERO_MID VSS}
    XAUTOZERONL    {AUTOZERO_MID P2_CLEAR VSS VSS}
    XHOLDENDCHG    {HOLDEND_TOP CLOCK_N VDD VDD}
    XHOLDENDDIS    {HOLDEND_RC CLOCK_N VSS VSS}
    XHOLDENDCAP    {VDD HOLDEND_RC VDD VDD}
    XHOLDENDDETP   {HOLDEND_DET HOLDEND_RC VDD VDD}
    XHOLDENDDETN   {HOLDEND_DET HOLDEND_RC VSS VSS}
    XHOLDENDBUF1P  {HOLDEND_DET_N HOLDEND_DET VDD VDD}
    XHOLDENDBUF1N  {HOLDEND_DET_N HOLDEND_DET VSS VSS}
    XHOLDENDBUF2P  {HOLD_OK HOLDEND_DET_N VDD VDD}
    XHOLDENDBUF2N  {HOLD_OK HOLDEND_DET_N VSS VSS}
    XCLEARCHG      {CLEAR_TOP P1 VDD VDD}
    XCLEARDIS      {CLEAR_RC P1 VSS VSS}
    XCLEARCAP      {VDD CLEAR_RC VDD VDD}
    XCLEARDETP     {P1_BUSY CLEAR_RC VDD VDD}
    XCLEARDETN     {P1_BUSY CLEAR_RC VSS VSS}
    XCLEARBUFP     {P1_CLEAR P1_BUSY VDD VDD}
    XCLEARBUFN     {P1_CLEAR P1_BUSY VSS VSS}
    XHOLDPO        {HOLD_N HOLD_OK VDD VDD}
    XHOLDPC        {HOLD_N P1_CLEAR VDD VDD}
    XHOLDPR        {HOLD_N RUN VDD VDD}
    XHOLDNR        {HOLD_N RUN HOLD_MID1 VSS}
    XHOLDNO        {HOLD_MID1 HOLD_OK HOLD_MID2 VSS}
    XHOLDNC        {HOLD_MID2 P1_CLEAR VSS VSS}
    XP1EBUFP       {EARLY EARLY_N VDD VDD}
    XP1EBUFN       {EARLY EARLY_N VSS VSS}
    XP1EDRVP       {P1E EARLY_N VDD VDD}
    XP1EDRVN       {P1E EARLY_N VSS VSS}
    XP1EBDRVP      {P1EB EARLY VDD VDD}
    XP1EBDRVN      {P1EB EARLY VSS VSS}
    XP1PREP        {P1_PRE AUTOZERO_N VDD VDD}
    XP1PREN        {P1_PRE AUTOZERO_N VSS VSS}
    XP1PASSN       {P1_PASS VDD AUTOZERO_N VSS}
    XP1PASSP       {P1_PASS VSS AUTOZERO_N VDD}
    XP1BDRVP       {P1B P1_PRE VDD VDD}
    XP1BDRVN       {P1B P1_PRE VSS VSS}
    XP1DRVP        {P1 P1_PASS VDD VDD}
    XP1DRVN        {P1 P1_PASS VSS VSS}
    XP2PREP        {P2_PRE HOLD_N VDD VDD}
    XP2PREN        {P2_PRE HOLD_N VSS VSS}
    XP2PASSN       {P2_PASS VDD HOLD_N VSS}
    XP2PASSP       {P2_PASS VSS HOLD_N VDD}
    XP2BDRVP       {P2B P2_PRE VDD VDD}
    XP2BDRVN       {P2B P2_PRE VSS VSS}
    XP2DRVP        {P2 P2_PASS VDD VDD}
    XP2DRVN        {P2 P2_PASS VSS VSS}
}

# Delay resistors, 0.35 by 5.5 um units in series, joined head to head:
# the chain, the nets at its two ends and its units
set res_w 0.35
set res_l 5.5
set chains {
    XLEADR    LEAD_TOP    LEAD_RC    1
    XCLEARR   CLEAR_TOP   CLEAR_RC   1
    XHOLDENDR HOLDEND_TOP HOLDEND_RC 8
}

# Rows from the bottom up, left to right. A device stands for all its
# units, {g W} is a gap and {c NAME} a resistor chain. The drivers sit in
# pairs (P1 and P1B, P2 and P2B, P1E and P1EB), each NMOS under its PMOS.
set driver_order {XP1 XP1B XP2 XP2B XP1E XP1EB}
set rows {
    delay down {
        XLEADCAP XCLEARCAP XHOLDENDCAP {g 2.5}
        {c XLEADR} {c XCLEARR} {c XHOLDENDR}
    }
    logic_n1 down {
        XGATENC XGATENR XEARLYNC XEARLYNR XEARLYNP XCLOCKN XLEADDIS XLEADDETN
        XHOLDENDDIS XHOLDENDDETN XHOLDENDBUF1N XHOLDENDBUF2N XCLEARDIS
        XCLEARDETN XCLEARBUFN
    }
    logic_p1 down {
        XGATEPC XGATEPR XEARLYPC XEARLYPR XEARLYPP XCLOCKP XLEADCHG XLEADDETP
        XHOLDENDCHG XHOLDENDDETP XHOLDENDBUF1P XHOLDENDBUF2P XCLEARCHG
        XCLEARDETP XCLEARBUFP
    }
    logic_n2 down {
        XLATE1N XLATE2N XLATE3N XAUTOZERONL XAUTOZERONC XP1PREN XP1PASSN
        XP1EBUFN XHOLDNC XHOLDNO XHOLDNR XP2PREN XP2PASSN
    }
    logic_p2 down {
        XLATE1P XLATE2P XLATE3P XAUTOZEROPL XAUTOZEROPC XP1PREP XP1PASSP
        XP1EBUFP XHOLDPC XHOLDPO XHOLDPR XP2PREP XP2PASSP
    }
}

array set size {}
foreach {key type w l units} $sizes { set size($key) [list $type $w $l $units] }
array set nets $conn

# --------------------------------------------------------------------------
# zones and tracks
#
# Each row has a zone below and above it. Every net in a zone is a metal2
# track, metal1 strips from the devices end on their net's track, and
# metal3 spines join a net's tracks across zones.

set pitch 0.6
array set zone_y {}
array set zone_nets {}
array set track_pts {}

proc zone_height {nets} {
    global pitch
    return [expr {[llength $nets] * $pitch + 0.6}]
}

proc track_y {zname net} {
    global zone_y zone_nets pitch
    set index [lsearch -exact $zone_nets($zname) $net]
    if {$index < 0} { error "net $net has no track in zone $zname" }
    return [expr {$zone_y($zname) + 0.3 + $index * $pitch}]
}

proc track_point {zname net x} {
    global track_pts
    lappend track_pts($zname,$net) $x
}

proc strip_to {zname net x y_from} {
    set ty [track_y $zname $net]
    if {$ty > $y_from} {
        vline metal1 $x $y_from [expr {$ty + 0.17}] 0.23
    } else {
        vline metal1 $x [expr {$ty - 0.17}] $y_from 0.23
    }
    via1 $x $ty
    track_point $zname $net $x
}

# --------------------------------------------------------------------------
# devices

# guard-ring outline of a one-finger MOS, between ring centres
proc mos_outline {type w l} {
    set dx [expr {$l + 0.29}]
    set gy [expr {$type eq "n" ? $w + 1.26 : $w + 1.305}]
    return [list [expr {$dx + 1.14}] $gy $dx]
}

# One finger with its ring's lower-left corner at (x0, y0). orient "down"
# puts the gate contact on top and the drain and source strips below.
proc mos_unit {inst type w l x0 y0 orient dnet gnet snet sd g bnet} {
    lassign [mos_outline $type $w $l] gx gy dx
    if {$type eq "n"} {
        set cell sky130::sky130_fd_pr__nfet_01v8
        set off 0.155
        set padoff 0.12
    } else {
        set cell sky130::sky130_fd_pr__pfet_01v8
        set off 0.1775
        set padoff 0.1425
    }
    set s [expr {$orient eq "up" ? 1 : -1}]
    set topc [expr {$orient eq "up" ? 0 : 1}]
    box [um $x0] [um $y0] [um $x0] [um $y0]
    magic::gencell $cell $inst w $w l $l nf 1 guard 1 topc $topc botc [expr {1 - $topc}] \
        viagl [expr {$bnet ne "" ? 100 : 0}]
    set cx [expr {$x0 + $gx / 2.0}]
    set cy [expr {$y0 + $gy / 2.0}]
    set yedge [expr {$cy + $s * ($off + $w / 2.0)}]
    strip_to $sd $dnet [expr {$cx - $dx / 2.0}] $yedge
    strip_to $sd $snet [expr {$cx + $dx / 2.0}] $yedge
    strip_to $g $gnet $cx [expr {$cy - $s * ($w / 2.0 + $padoff)}]
    if {$bnet ne ""} {
        strip_to $sd $bnet $x0 [expr {$cy + $s * ($gy / 2.0 - 0.1)}]
    }
    return [list $gx $gy]
}

# A chain of vertical resistor units from x0, ring bottoms at y0. Units are
# joined by their heads, alternately at the top and the bottom, so the chain
# is one meander; its ends drop into zones lo and hi.
proc res_chain {name first last count x0 y0 lo hi strap} {
    global res_w res_l
    set gx [expr {$res_w + 1.13}]
    set gy [expr {$res_l + 5.29}]
    set ylo [expr {$y0 + 1.6}]
    set yhi [expr {$y0 + $gy - 1.6}]
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$x0 + $k * $gx}]
        box [um $x] [um $y0] [um $x] [um $y0]
        set via [expr {$strap && $k == 0 ? 100 : 0}]
        magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 ${name}[expr {$k + 1}] \
            l $res_l guard 1 viagl $via
        set cx [expr {$x + $gx / 2.0}]
        if {$k > 0} {
            set yj [expr {$k % 2 ? $yhi : $ylo}]
            hline metal1 $yj [expr {$cx - $gx - 0.13}] [expr {$cx + 0.13}] 0.26
        }
    }
    set cx0 [expr {$x0 + $gx / 2.0}]
    strip_to $lo $first $cx0 $ylo
    set cxn [expr {$cx0 + ($count - 1) * $gx}]
    if {$count % 2} {
        strip_to $hi $last $cxn $yhi
    } else {
        strip_to $lo $last $cxn $ylo
    }
    if {$strap} { strip_to $lo VSS $x0 [expr {$y0 + 0.1}] }
    return [list [expr {$count * $gx}] $gy]
}

# nets that a row's items put into its lower and upper zones
proc row_nets {orient items} {
    global nets chains
    set sd {}
    set g {}
    set lo {}
    set hi {}
    foreach item $items {
        lassign $item kind key
        if {$kind eq "g"} continue
        if {$kind eq "c"} {
            set count [dict get [chain_info $key] count]
            lappend lo [dict get [chain_info $key] first] VSS
            lappend [expr {$count % 2 ? "hi" : "lo"}] [dict get [chain_info $key] last]
            continue
        }
        lassign $nets($kind) dn gn sn bn
        lappend sd $dn $sn $bn
        lappend g $gn
    }
    if {$orient eq "down"} {
        return [list [lsort -unique [concat $lo $sd]] [lsort -unique [concat $hi $g]]]
    }
    return [list [lsort -unique [concat $lo $g]] [lsort -unique [concat $hi $sd]]]
}

proc chain_info {name} {
    global chains
    foreach {key first last count} $chains {
        if {$key eq $name} { return [dict create first $first last $last count $count] }
    }
    error "no chain $name"
}

proc unit_height {key} {
    global size
    lassign $size($key) type w l
    return [lindex [mos_outline $type $w $l] 1]
}

# Place a row: units of one kind abut so their rings merge. Rings of
# unequal height get a gap bridged by local interconnect along the aligned
# edge; the first unit after a real gap straps its ring to the body net.
array set row_box {}
array set well_box {}
proc place_row {name orient items} {
    global y size nets row_box well_box
    lassign [row_nets $orient $items] lo_nets hi_nets
    global zone_y zone_nets
    set zone_y(${name}_lo) $y
    set zone_nets(${name}_lo) $lo_nets
    set base [expr {$y + [zone_height $lo_nets] + 0.8}]
    set height 0
    foreach item $items {
        set kind [lindex $item 0]
        if {$kind eq "g"} continue
        if {$kind eq "c"} {
            global res_l
            set h [expr {$res_l + 5.29}]
        } else {
            set h [unit_height $kind]
        }
        if {$h > $height} { set height $h }
    }
    set top [expr {$base + $height + 0.8}]
    set zone_y(${name}_hi) $top
    set zone_nets(${name}_hi) $hi_nets
    if {$orient eq "down"} {
        set sd ${name}_lo
        set g ${name}_hi
        set y0 $base
    } else {
        set sd ${name}_hi
        set g ${name}_lo
        set y0 [expr {$base + $height}]
    }
    set x 0
    set prev {}
    set xl 1e9
    set xr -1e9
    foreach item $items {
        set kind [lindex $item 0]
        if {$kind eq "g"} {
            set x [expr {$x + [lindex $item 1]}]
            set prev {}
            continue
        }
        if {$kind eq "c"} {
            set info [chain_info [lindex $item 1]]
            lassign [res_chain [lindex $item 1] [dict get $info first] [dict get $info last] \
                [dict get $info count] $x $base ${name}_lo ${name}_hi [expr {$prev eq ""}]] gx
            set xl [expr {min($xl, $x)}]
            set x [expr {$x + $gx}]
            set xr [expr {max($xr, $x)}]
            set prev r
            continue
        }
        lassign $size($kind) type w l units
        lassign $nets($kind) dn gn sn bn
        lassign [mos_outline $type $w $l] gx gy
        for {set k 1} {$k <= $units} {incr k} {
            set strap ""
            if {$prev eq ""} {
                set strap $bn
            } elseif {[lindex $prev 0] ne $type} {
                error "row $name: $type unit next to [lindex $prev 0]"
            } elseif {abs([lindex $prev 1] - $gy) > 0.001} {
                rect locali $x [expr {$y0 - 0.085}] [expr {$x + 0.6}] [expr {$y0 + 0.085}]
                set x [expr {$x + 0.6}]
            }
            set yb [expr {$orient eq "up" ? $y0 - $gy : $y0}]
            mos_unit ${kind}_$k $type $w $l $x $yb $orient $dn $gn $sn $sd $g $strap
            if {$type eq "p"} {
                if {![info exists well_box($name)]} { set well_box($name) [list $x $yb $x $yb] }
                lassign $well_box($name) a b c d
                set well_box($name) [list [expr {min($a, $x)}] [expr {min($b, $yb)}] \
                    [expr {max($c, $x + $gx)}] [expr {max($d, $yb + $gy)}]]
            }
            set prev [list $type $gy]
            set xl [expr {min($xl, $x)}]
            set x [expr {$x + $gx}]
            set xr [expr {max($xr, $x)}]
        }
    }
    set row_box($name) [list $xl $base $xr [expr {$base + $height}]]
    set y [expr {$top + [zone_height $hi_nets] + 0.6}]
}

# drivers: each NMOS group under its PMOS group, in slots as wide as the
# wider of the two
set drive_n {}
set drive_p {}
foreach driver $driver_order {
    set widths {}
    foreach side {P N} {
        lassign $size(${driver}DRV$side) type w l units
        lappend widths [expr {$units * [lindex [mos_outline $type $w $l] 0]}]
    }
    set slot [expr {[tcl::mathfunc::max {*}$widths] + 0.8}]
    lappend drive_p ${driver}DRVP [list g [expr {$slot - [lindex $widths 0]}]]
    lappend drive_n ${driver}DRVN [list g [expr {$slot - [lindex $widths 1]}]]
}
lappend rows drive_n down [lrange $drive_n 0 end-1] drive_p up [lrange $drive_p 0 end-1]

set y 0.3
foreach {name orient items} $rows { place_row $name $orient $items }
set top_y [expr {$y - 0.4}]

# one n-well over each row's PMOS
foreach name [array names well_box] {
    lassign $well_box($name) a b c d
    rect nwell [expr {$a - 0.4}] [expr {$b - 0.4}] [expr {$c + 0.4}] [expr {$d + 0.4}]
}

# --------------------------------------------------------------------------
# spines

set xl 1e9
set xr -1e9
foreach name [array names row_box] {
    lassign $row_box($name) a b c d
    set xl [expr {min($xl, $a)}]
    set xr [expr {max($xr, $c)}]
}

# Supplies run down both edges, VSS left and VDD right, 2 um wide. CLK and
# RUN leave by the bottom edge left of the delay block. CLK runs innermost,
# 1.6 um from RUN, with RUN between it and VSS, because every femtofarad on
# CLK is charged in power-down too.
set vss_x [expr {$xl - 5.2}]
set vdd_x [expr {$xr + 3.0}]
array set spine_x [list CLK [expr {$xl - 0.8}] RUN [expr {$xl - 2.4}]]
set ports_top {P1 P1B P2 P2B P1E P1EB}
set ports_bottom {CLK RUN}

# Other spines take the free place on a 0.8 um grid nearest the mean x of
# their tracks' points.
array set net_zones {}
array set net_xs {}
foreach item [lsort [array names track_pts]] {
    lassign [split $item ,] zname net
    lappend net_zones($net) $zname
    foreach x $track_pts($item) { lappend net_xs($net) $x }
}
set taken {}
foreach net [lsort [array names net_zones]] {
    if {$net in {VDD VSS} || [info exists spine_x($net)]} continue
    if {[llength $net_zones($net)] < 2 && $net ni $ports_top} continue
    set sum 0
    foreach x $net_xs($net) { set sum [expr {$sum + $x}] }
    set want [expr {round(($sum / [llength $net_xs($net)] - $xl) / 0.8)}]
    set last [expr {int(($xr - $xl) / 0.8)}]
    for {set d 0} {$d <= $last} {incr d} {
        set k [expr {min(max($want + $d, 0), $last)}]
        if {$k ni $taken} break
        set k [expr {min(max($want - $d, 0), $last)}]
        if {$k ni $taken} break
    }
    lappend taken $k
    set spine_x($net) [expr {$xl + 0.4 + $k * 0.8}]
}

foreach net [array names spine_x] {
    set x $spine_x($net)
    set ys {}
    foreach zname $net_zones($net) {
        set ty [track_y $zname $net]
        track_point $zname $net $x
        via2 $x $ty
        lappend ys $ty
    }
    if {$net in $ports_top} { lappend ys $top_y }
    if {$net in $ports_bottom} { lappend ys 0 }
    set ys [lsort -real $ys]
    vline metal3 $x [expr {[lindex $ys 0] - 0.2}] [expr {[lindex $ys end] + 0.2}] 0.4
}

foreach {net x} [list VSS $vss_x VDD $vdd_x] {
    foreach item [array names track_pts] {
        lassign [split $item ,] zname tnet
        if {$tnet ne $net} continue
        track_point $zname $net $x
        via2 [expr {$x - 0.4}] [track_y $zname $net]
        via2 [expr {$x + 0.4}] [track_y $zname $net]
    }
    vline metal3 $x 0 $top_y 2.0
}

# tracks last, now that every point is known
foreach item [array names track_pts] {
    lassign [split $item ,] zname net
    set xs [lsort -real $track_pts($item)]
    set ty [track_y $zname $net]
    set x1 [lindex $xs 0]
    set x2 [lindex $xs end]
    if {$net eq "VSS"} { set x1 [expr {$vss_x - 0.6}] }
    if {$net eq "VDD"} { set x2 [expr {$vdd_x + 0.6}] }
    hline metal2 $ty [expr {$x1 - 0.25}] [expr {$x2 + 0.25}] 0.3
}

# --------------------------------------------------------------------------
# ports: phases on the top edge facing the core, CLK and RUN on the bottom,
# supplies at the drivers' end of their spines

foreach net $ports_top { port_label $net metal3 $spine_x($net) [expr {$top_y - 0.3}] }
foreach net $ports_bottom { port_label $net metal3 $spine_x($net) 0.3 }
port_label VSS metal3 $vss_x [expr {$top_y - 1.0}]
port_label VDD metal3 $vdd_x [expr {$top_y - 1.0}]

gds write $outdir/vesal_phases.gds

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "vesal_phases: %.2f x %.2f um" [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]
quit -noprompt
