# vesal_bias layout: device bands beside the upright resistor block, the ladder on top under the decoupling

set root [file dirname [file dirname [file normalize [info script]]]]
set outdir $root/build/gds
file mkdir $outdir
cd $outdir
source $root/layout/geometry.tcl

drc off
snap internal
cellname rename (UNNAMED) vesal_bias

# MOS sizes, keyed by the schematic's instance names: finger width, L,
# fingers per generator cell and cells. The schematic's m is nf * units.
#   key              type w    l    nf units
set sizes {
    XINVP            p    1    0.25 1  1
    XINVN            n    0.5  0.5  1  1
    XMP1             p    4    1    1  5
    XMP2             p    4    1    1  5
    XMP3             p    4    1    1  5
    XMP4             p    4    1    1  2
    XMN1             n    4    1    4  1
    XMN2_1           n    4    1    4  1
    XMN2_2           n    4    1    4  1
    XMN2_3           n    4    1    4  1
    XMN2_4           n    4    1    4  1
    XMN2_5           n    4    1    4  1
    XMN2_6           n    4    1    4  1
    XMN2_7           n    4    1    4  1
    XMN2_8           n    4    1    4  1
    XMCB             n    1    2    1  1
    XMMC             n    2    0.5  1  5
    XMM              n    4    1    1  5
    XIBOTA_CASCODE   n    2    0.5  1  11
    XIBOTA_MIRROR    n    4    1    1  11
    XIBCMFB_CASCODE  n    2    0.5  1  10
    XIBCMFB_MIRROR   n    4    1    1  10
    XPDP             p    1    0.25 1  1
    XPDN1            n    1    0.5  1  1
    XPDN2            n    1    0.5  1  1
    XPDN3            n    1    0.5  1  1
    XSUP1            p    0.42 20   1  1
    XSUP2            p    0.42 20   1  1
    XSDN             n    4    0.5  1  1
    XSKICK           n    0.5  2    1  1
    XSEN             n    0.5  2    1  1
    XLSW             p    5    0.25 1  4
}

# Connections from the schematic (MOS: D G S B)
set conn {
    XINVP           {DISABLE BIAS_EN VDD VDD}
    XINVN           {DISABLE BIAS_EN VSS VSS}
    XMP1            {NDRAIN PGATE VDD VDD}
    XMP2            {PGATE PGATE VDD VDD}
    XMP3            {MIRROR PGATE VDD VDD}
    XMP4            {CASCODE PGATE VDD VDD}
    XMN1            {NDRAIN NGATE VSS VSS}
    XMN2_1          {PGATE NDRAIN DEGEN VSS}
    XMN2_2          {PGATE NDRAIN DEGEN VSS}
    XMN2_3          {PGATE NDRAIN DEGEN VSS}
    XMN2_4          {PGATE NDRAIN DEGEN VSS}
    XMN2_5          {PGATE NDRAIN DEGEN VSS}
    XMN2_6          {PGATE NDRAIN DEGEN VSS}
    XMN2_7          {PGATE NDRAIN DEGEN VSS}
    XMN2_8          {PGATE NDRAIN DEGEN VSS}
    XMCB            {CASCODE CASCODE VSS VSS}
    XMMC            {MIRROR CASCODE MIRROR_TAIL VSS}
    XMM             {MIRROR_TAIL MIRROR VSS VSS}
    XIBOTA_CASCODE  {IBOTA CASCODE IBOTA_TAIL VSS}
    XIBOTA_MIRROR   {IBOTA_TAIL MIRROR VSS VSS}
    XIBCMFB_CASCODE {IBCMFB CASCODE IBCMFB_TAIL VSS}
    XIBCMFB_MIRROR  {IBCMFB_TAIL MIRROR VSS VSS}
    XPDP            {PGATE BIAS_EN VDD VDD}
    XPDN1           {NGATE DISABLE VSS VSS}
    XPDN2           {MIRROR DISABLE VSS VSS}
    XPDN3           {CASCODE DISABLE VSS VSS}
    XSUP1           {KICK_PULL NDRAIN VDD VDD}
    XSUP2           {KICK VSS KICK_PULL VDD}
    XSDN            {KICK NDRAIN VSS VSS}
    XSKICK          {PGATE KICK KICK_TAIL VSS}
    XSEN            {KICK_TAIL BIAS_EN VSS VSS}
    XLSW            {LADDER_TOP DISABLE VDD VDD}
}

# Resistor block, right to left, all 0.69 um wide and upright: the
# instance, its length, the nets of its lower and upper heads
set resistor_block {
    XRLIFT1   53 NDRAIN LIFT1
    XRLIFT2   53 LIFT2  LIFT1
    XRLIFT3   53 LIFT2  NGATE
    XRBLEED1  53 BLEED1 NGATE
    XRBLEED2  53 BLEED1 BLEED2
    XRBLEED3  53 BLEED3 BLEED2
    XRBLEED4  53 BLEED3 BLEED4
    XRBLEED5  53 BLEED5 BLEED4
    XRBLEED6  53 BLEED5 BLEED6
    XRBLEED7  53 BLEED7 BLEED6
    XRBLEED8  53 BLEED7 BLEED8
    XRBLEED9  53 BLEED9 BLEED8
    XRBLEED10 53 BLEED9 VSS
    XRDEGEN   44 DEGEN  VSS
}
set block_w 0.69

# ladder unit, and the MIM units left to right with their top plates
set ladder_w 2.85
set ladder_l 15.3
set mim_w 22.2
set mims {XCVGCM VGCM XCVCM1 VCM XCVCM2 VCM}

array set size {}
foreach {key type w l nf units} $sizes { set size($key) [list $type $w $l $nf $units] }
array set nets $conn
array set unit_count {}

proc gen_name {key} {
    global unit_count
    if {![info exists unit_count($key)]} { set unit_count($key) 0 }
    return "${key}_[incr unit_count($key)]"
}

# --------------------------------------------------------------------------
# zones, tracks and spines
#
# Every row of devices lies between two zones of horizontal metal2 tracks,
# one track a net. Source and drain strips (metal1) drop into the zone
# below, gate risers rise into the zone above. Vertical metal3 spines join a
# net's tracks in different zones; they stand in a corridor left of the rows.

set pitch 0.6
array set zone_y {}
array set zone_nets {}
array set track_pts {}
array set spine_pts {}
array set spine_x {}

proc zone {name y0 nets} {
    global zone_y zone_nets
    set zone_y($name) $y0
    set zone_nets($name) $nets
}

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

proc strip_to {zname net x y_from} {
    set ty [track_y $zname $net]
    if {$ty > $y_from} {
        vline metal1 $x $y_from [expr {$ty + 0.17}] 0.23
    } else {
        vline metal1 $x [expr {$ty - 0.17}] $y_from 0.23
    }
    via1 $x $ty
    global track_pts
    lappend track_pts($zname,$net) $x
}

proc spine_point {net y} {
    global spine_pts
    lappend spine_pts($net) $y
}

# a metal2 stub from a metal1 point onto a spine
proc stub_to_spine {net x y} {
    global spine_x
    via1 $x $y
    hline metal2 $y [expr {min($x, $spine_x($net)) - 0.2}] [expr {max($x, $spine_x($net)) + 0.2}] 0.3
    via2 $spine_x($net) $y
    spine_point $net $y
}

# --------------------------------------------------------------------------
# devices

# ring size between ring centres, and the finger pitch
proc mos_outline {type w l nf} {
    set dx [expr {$l + 0.29}]
    set gy [expr {$type eq "n" ? $w + 1.26 : $w + 1.305}]
    return [list [expr {$nf * $dx + 1.14}] $gy $dx]
}

# One MOS cell, ring's lower-left corner at (x0, y0), gate contacts on top.
# Strips go down into zone lo, the gate riser up into zone hi; a body net
# straps the ring's left side into zone lo.
proc mos_unit {inst type w l nf x0 y0 dnet gnet snet lo hi bnet} {
    lassign [mos_outline $type $w $l $nf] gx gy dx
    if {$type eq "n"} {
        set cell sky130::sky130_fd_pr__nfet_01v8
        set off 0.155
        set padoff 0.12
    } else {
        set cell sky130::sky130_fd_pr__pfet_01v8
        set off 0.1775
        set padoff 0.1425
    }
    box [um $x0] [um $y0] [um $x0] [um $y0]
    magic::gencell $cell $inst w $w l $l nf $nf guard 1 topc 1 botc 0 \
        viagl [expr {$bnet ne "" ? 100 : 0}]
    set cx [expr {$x0 + $gx / 2.0}]
    set cy [expr {$y0 + $gy / 2.0}]
    set ybot [expr {$cy - $off - $w / 2.0}]
    for {set i 0} {$i <= $nf} {incr i} {
        strip_to $lo [expr {$i % 2 == 0 ? $dnet : $snet}] [expr {$cx + ($i - $nf / 2.0) * $dx}] $ybot
    }
    set py [expr {$cy + $w / 2.0 + $padoff}]
    if {$nf > 1} {
        hline metal1 $py [expr {$cx - ($nf - 1) * $dx / 2.0 - 0.15}] \
            [expr {$cx + ($nf - 1) * $dx / 2.0 + 0.15}] 0.23
    }
    strip_to $hi $gnet [expr {$cx + ($nf / 2 + 0.5 - $nf / 2.0) * $dx}] $py
    if {$bnet ne ""} {
        strip_to $lo $bnet $x0 [expr {$y0 + 0.1}]
    }
}

# unit item: kind (u or d), key, and for a dummy the net of every terminal
proc unit_nets {item} {
    global nets
    lassign $item kind key net
    if {$kind eq "d"} { return [list $net $net $net] }
    return [lrange $nets($key) 0 2]
}

# A band: zone below, one row of items, zone above. Items are {u KEY} for
# the next cell of KEY, {d KEY} for a dummy shaped like KEY on its body
# net, and {g WIDTH} for a gap. Cells that abut share their guard ring,
# and the first cell after each gap straps it to the body net.
proc band {name items} {
    global y size
    set lower {}
    set upper {}
    set height 0
    set expanded {}
    foreach item $items {
        lassign $item kind key
        if {$kind eq "d"} {
            set body [expr {[lindex $size($key) 0] eq "n" ? "VSS" : "VDD"}]
            set item [list d $key $body]
        }
        lappend expanded $item
        if {$kind eq "g"} continue
        lassign $size($key) type w l nf
        lassign [unit_nets $item] d g s
        set body [expr {$type eq "n" ? "VSS" : "VDD"}]
        foreach net [list $body $d $s] {
            if {$net ni $lower} { lappend lower $net }
        }
        if {$g ni $upper} { lappend upper $g }
        set height [expr {max($height, [lindex [mos_outline $type $w $l $nf] 1])}]
    }
    zone ${name}_lo $y $lower
    set base [expr {$y + [zone_height $lower] + 1.2}]
    set top [expr {$base + $height + 1.2}]
    zone ${name}_hi $top $upper
    set x 0
    set first 1
    set group {}
    foreach item [concat $expanded {{g 0}}] {
        lassign $item kind key
        if {$kind eq "g"} {
            well_group $group
            set group {}
            set x [expr {$x + $key}]
            set first 1
            continue
        }
        lassign $size($key) type w l nf
        lassign [mos_outline $type $w $l $nf] gx gy
        lassign [unit_nets $item] d g s
        set inst [gen_name [expr {$kind eq "d" ? "DUMMY" : $key}]]
        set strap [expr {$first ? ($type eq "n" ? "VSS" : "VDD") : ""}]
        mos_unit $inst $type $w $l [lindex $size($key) 3] $x $base $d $g $s \
            ${name}_lo ${name}_hi $strap
        lappend group [list $type $x $base [expr {$x + $gx}] [expr {$base + $gy}]]
        set x [expr {$x + $gx}]
        set first 0
    }
    set y [expr {$top + [zone_height $upper] + 1.0}]
    return $x
}

# one n-well over a group of abutting PMOS cells
proc well_group {group} {
    if {[llength $group] == 0 || [lindex $group 0 0] ne "p"} return
    set xl [lindex $group 0 1]
    set yl [lindex $group 0 2]
    set xr [lindex $group end 3]
    set yr 0
    foreach unit $group { set yr [expr {max($yr, [lindex $unit 4])}] }
    rect nwell [expr {$xl - 0.4}] [expr {$yl - 0.4}] [expr {$xr + 0.4}] [expr {$yr + 0.4}]
}

# every cell of each key in an interleaving pattern of letters
proc pattern {letters keys} {
    set out {}
    foreach letter [split $letters ""] { lappend out [list u [dict get $keys $letter]] }
    return $out
}

proc res_cell {w} {
    return sky130::sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
}

# --------------------------------------------------------------------------
# device bands, from the bottom up

set y 1.0

# XMP1 to XMP4 interleaved, each centroid on the row's middle
set p_row [pattern BACDCBABACACBDCAB {A XMP1 B XMP2 C XMP3 D XMP4}]
# output mirror and cascodes, one pattern for both rows
set mirror_order FOFMOFOMOFOMOFOFOFMFOFOMFO
set m_row [pattern $mirror_order {M XMM O XIBOTA_MIRROR F XIBCMFB_MIRROR}]
set c_row [pattern $mirror_order {M XMMC O XIBOTA_CASCODE F XIBCMFB_CASCODE}]

# 3 by 3 array, XMN1 in the middle, with the PMOS mirror and the ladder
# switch. The array's rows end in one-finger dummies of its own finger.
set width(b1) [band b1 [concat \
    {{d XMM} {u XMN2_1} {u XMN2_2} {u XMN2_3} {d XMM} {g 2.4}} \
    {{d XMP1}} $p_row {{d XMP1} {g 2.4}} \
    [lrepeat 4 {u XLSW}] {{g 2.4} {u XINVP} {u XPDP} {g 2.4} {u XSUP1}}]]

# cascode row beside the mirror row, start-up at the far end from the
# resistors, its pull-up split over this band and the one below
set width(b2) [band b2 [concat \
    {{d XMM} {u XMN2_4} {u XMN1} {u XMN2_5} {d XMM} {g 1.0}} \
    {{d XMMC}} $c_row {{d XMMC} {g 1.0}} \
    {{u XSDN} {g 1.0} {u XSKICK} {u XSEN} {g 2.4} {u XSUP2}}]]

set width(b3) [band b3 [concat \
    {{d XMM} {u XMN2_6} {u XMN2_7} {u XMN2_8} {d XMM} {g 1.0}} \
    {{d XMM}} $m_row {{d XMM} {g 1.0}} \
    {{u XMCB} {g 1.0} {u XPDN1} {u XPDN2} {u XPDN3} {g 1.0} {u XINVN}}]]

# The resistor block stands left of the bands with the corridor's spines
# over it, and the ladder spans both.
set res_pitch [expr {$block_w + 1.13}]
set block_right -1.2
set block_left [expr {$block_right - ([llength $resistor_block] / 4 + 2) * $res_pitch - 0.6}]
set corridor_x -2.0

# --------------------------------------------------------------------------
# ladder: 34 units and a dummy at each end, upright and abutting. Joints
# between neighbours are metal1 links at the heads, on top after odd units
# and at the bottom after even ones, so VGCM and VCM come out on top of
# units 3 and 9, VSS and LADDER_TOP at the bottom of units 1 and 34.

set ladder_x $block_left
set lower {VSS LADDER_TOP}
set upper {VGCM VCM}
zone ladder_lo $y $lower
set base [expr {$y + [zone_height $lower] + 1.2}]
set gx [expr {$ladder_w + 1.13}]
set gy [expr {$ladder_l + 5.29}]
set top [expr {$base + $gy + 1.2}]
zone ladder_hi $top $upper
set y_bot [expr {$base + 1.645}]
set y_top [expr {$base + $gy - 1.645}]
for {set k 0} {$k <= 35} {incr k} {
    set x0 [expr {$ladder_x + $k * $gx}]
    set cx [expr {$x0 + $gx / 2.0}]
    box [um $x0] [um $base] [um $x0] [um $base]
    if {$k == 0 || $k == 35} {
        # dummy: both heads on its ring, which the generator contacts on the outer side
        set side [expr {$k == 0 ? "viagl" : "viagr"}]
        magic::gencell [res_cell $ladder_w] DUMMY_R$k l $ladder_l guard 1 $side 100
        set edge [expr {$k == 0 ? $x0 : $x0 + $gx}]
        foreach yh [list $y_bot $y_top] { hline metal1 $yh $edge $cx 0.4 }
        continue
    }
    magic::gencell [res_cell $ladder_w] XRL$k l $ladder_l guard 1
    set yj [expr {$k % 2 ? $y_top : $y_bot}]
    if {$k < 34} { hline metal1 $yj $cx [expr {$cx + $gx}] 0.4 }
}
# the left dummy's lower head joins unit 1's, which is VSS
hline metal1 $y_bot [expr {$ladder_x + $gx / 2.0}] [expr {$ladder_x + 1.5 * $gx}] 0.4
strip_to ladder_lo VSS [expr {$ladder_x + 1.5 * $gx}] [expr {$y_bot - 0.2}]
strip_to ladder_lo LADDER_TOP [expr {$ladder_x + 34.5 * $gx}] [expr {$y_bot - 0.2}]
strip_to ladder_hi VGCM [expr {$ladder_x + 3.5 * $gx}] [expr {$y_top + 0.2}]
strip_to ladder_hi VCM [expr {$ladder_x + 9.5 * $gx}] [expr {$y_top + 0.2}]
set width(ladder) [expr {$ladder_x + 36 * $gx}]
set ladder_y $zone_y(ladder_lo)
set y [expr {$top + [zone_height $upper] + 1.0}]

# --------------------------------------------------------------------------
# spines, one for every net with tracks in two zones, and for the ports.
# A net that stays inside one band gets a short spine over its own gate
# riser instead, because the corridor would load the start-up node KICK
# with about 40 fF against a pull-up of a few nA.

array set zones_of {}
foreach item [array names track_pts] {
    lassign [split $item ,] zname net
    lappend zones_of($net) $zname
}
set spine_nets {}
foreach net [lsort [array names zones_of]] {
    if {$net in {VSS VDD}} continue
    if {[llength $zones_of($net)] > 1 || $net in {IBOTA IBCMFB BIAS_EN NDRAIN NGATE DEGEN}} {
        lappend spine_nets $net
    }
}
# VCM and VGCM rise beside their MIM units instead
set spine_nets [lsearch -all -inline -not -regexp $spine_nets {^(VCM|VGCM)$}]
set k 0
foreach net $spine_nets {
    set bands [lsort -unique [lmap zname $zones_of($net) {regsub {_(lo|hi)$} $zname ""}]]
    set gate_zone [lsearch -inline -glob $zones_of($net) *_hi]
    if {[llength $bands] == 1 && $gate_zone ne "" && $net ni {IBOTA IBCMFB BIAS_EN}} {
        set spine_x($net) [lindex [lsort -real $track_pts($gate_zone,$net)] 0]
        continue
    }
    if {$net eq "KICK_PULL"} {
        # the pull-up's two halves end one above the other, so their joint
        # takes a short spine there and stays off the corridor
        set spine_x($net) [lindex [lsort -real $track_pts(b2_lo,$net)] end]
        continue
    }
    set spine_x($net) [expr {$corridor_x - $k * 0.8}]
    incr k
}
if {$corridor_x - $k * 0.8 < $block_left + 0.5} { error "corridor wider than the resistor block" }

foreach item [array names track_pts] {
    lassign [split $item ,] zname net
    if {[info exists spine_x($net)]} {
        lappend track_pts($item) $spine_x($net)
        via2 $spine_x($net) [track_y $zname $net]
        spine_point $net [track_y $zname $net]
    }
}

# --------------------------------------------------------------------------
# resistor block: upright units abutting, right to left, with a dummy at
# each end. XRDEGEN and its dummy are shorter and hang from the same top
# line. Joints are metal1 links at the heads, and the taps reach the spines
# above in metal2 wherever no track zone lies.

proc clear_of_zones {y} {
    global zone_y zone_nets
    foreach name [array names zone_y] {
        set top [expr {$zone_y($name) + [zone_height $zone_nets($name)]}]
        if {$y > $zone_y($name) - 0.3 && $y < $top + 0.3} {
            error "stub at y $y lies in zone $name"
        }
    }
    return $y
}

# A dummy's heads sit on its own ring, which is contacted on its outer side
# and joined there to every VSS track that passes over it.
proc res_dummy {inst l x0 y0 side} {
    global block_w res_pitch track_pts
    box [um $x0] [um $y0] [um $x0] [um $y0]
    magic::gencell [res_cell $block_w] $inst l $l guard 1 $side 100
    set cx [expr {$x0 + $res_pitch / 2.0}]
    set edge [expr {$side eq "viagl" ? $x0 : $x0 + $res_pitch}]
    set y_top [expr {$y0 + $l + 5.29}]
    foreach yh [list [expr {$y0 + 1.645}] [expr {$y_top - 1.645}]] { hline metal1 $yh $edge $cx 0.4 }
    foreach item [array names track_pts *,VSS] {
        set ty [track_y [lindex [split $item ,] 0] VSS]
        if {$ty > $y0 + 0.5 && $ty < $y_top - 0.5} { via1 $edge $ty }
    }
    return [list $cx [expr {$y_top - 1.645}]]
}

set y_block 1.0
set x [expr {$block_right - $res_pitch}]
res_dummy DUMMY_R1 53 $x $y_block viagr
set heads {}
foreach {inst l lnet rnet} $resistor_block {
    # rings of unequal length must not share a side
    if {$inst eq "XRDEGEN"} { set x [expr {$x - 0.6}] }
    set x [expr {$x - $res_pitch}]
    set y0 [expr {$y_block + 53 - $l}]
    box [um $x] [um $y0] [um $x] [um $y0]
    magic::gencell [res_cell $block_w] $inst l $l guard 1
    set cx [expr {$x + $res_pitch / 2.0}]
    lappend heads [list $lnet $cx [expr {$y0 + 1.645}]] [list $rnet $cx [expr {$y0 + $l + 5.29 - 1.645}]]
}
set x [expr {$x - $res_pitch}]
lappend heads [concat VSS [res_dummy DUMMY_R2 44 $x [expr {$y_block + 9}] viagl]]
if {abs($x - $block_left) > 0.01} { error "resistor block is not [expr {$block_right - $block_left}] um wide" }
if {$y_block + 53 + 5.29 > $ladder_y - 0.3} { error "resistor block reaches the ladder" }

# link heads of one net, tap the nets that leave the block. NDRAIN and
# NGATE have their heads in a track zone, so a metal1 riser over their own
# unit carries them into the gap beside the device row first.
set tap_y(NDRAIN) [expr {$zone_y(b1_hi) - 0.9}]
set tap_y(NGATE) [expr {$zone_y(b3_hi) - 0.9}]
array set seen {}
foreach head $heads {
    lassign $head net hx hy
    if {[info exists seen($net)]} {
        lassign $seen($net) px py
        hline metal1 $hy [expr {min($px, $hx) - 0.15}] [expr {max($px, $hx) + 0.15}] 0.3
    }
    set seen($net) [list $hx $hy]
    if {$net in {NDRAIN NGATE DEGEN} && ![info exists tapped($net)]} {
        set ty $hy
        if {[info exists tap_y($net)]} {
            set ty $tap_y($net)
            vline metal1 $hx [expr {min($hy, $ty) - 0.15}] [expr {max($hy, $ty) + 0.15}] 0.3
        }
        stub_to_spine $net $hx [clear_of_zones $ty]
        set tapped($net) 1
    }
}

# --------------------------------------------------------------------------
# decoupling: MIM units over the ladder, right of the corridor and below
# the VGCM and VCM ports, each top plate facing its output's spine. A VSS
# ring in metal4 closes round them and takes the bottom-plate bars.

set mx [expr {$corridor_x + 1.0}]
set my [expr {$ladder_y + 1.5}]
set mcell [expr {$mim_w + 1.86}]
set mim_h [expr {$mim_w + 0.4}]
set mim_vss_y [expr {$my - 0.8}]
set spine_x(VGCM) $mx
set mx [expr {$mx + 1.5}]
foreach {inst net} $mims {
    if {$inst eq "XCVCM2"} {
        set spine_x(VCM) [expr {$mx + 1.5}]
        set mx [expr {$mx + 3.0}]
    }
    if {$inst eq "XCVCM1"} { set mx [expr {$mx + 1.0}] }
    box [um $mx] [um $my] [um $mx] [um $my]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $inst w $mim_w l $mim_w
    set yc [expr {$my + $mim_h / 2.0}]
    if {$inst eq "XCVCM1"} {
        # mirrored, so its top plate faces the VCM spine on its right
        select cell $inst
        sideways
        select clear
        set bar [expr {$mx + 0.26}]
        hline metal4 $yc [expr {$mx + $mcell - 2.0}] [expr {$mx + $mcell + 1.7}] 0.6
    } else {
        set bar [expr {$mx + $mcell - 0.26}]
        set sx $spine_x($net)
        hline metal4 $yc [expr {$sx - 0.2}] [expr {$mx + 2.0}] 0.6
    }
    vline metal4 $bar [expr {$mim_vss_y - 0.3}] [expr {$my + 0.5}] 0.48
    set mx [expr {$mx + $mcell}]
}
set mim_right $mx
foreach net {VGCM VCM} {
    via3 $spine_x($net) [expr {$my + $mim_h / 2.0}]
    spine_point $net [expr {$my + $mim_h / 2.0}]
    lappend track_pts(ladder_hi,$net) $spine_x($net)
    via2 $spine_x($net) [track_y ladder_hi $net]
    spine_point $net [track_y ladder_hi $net]
}
set ring_l [expr {$spine_x(VGCM) - 1.0}]
set ring_r [expr {$mim_right + 0.8}]
set ring_t [expr {$my + $mim_h + 0.8}]
hline metal4 $ring_t [expr {$ring_l - 0.3}] [expr {$ring_r + 0.3}] 0.6
vline metal4 $ring_l $mim_vss_y $ring_t 0.6
vline metal4 $ring_r $mim_vss_y $ring_t 0.6
set y_top_edge [expr {max($y, $ring_t + 0.3) + 0.5}]

# --------------------------------------------------------------------------
# supplies: VSS strap on the left edge, VDD strap on the right

set right 0
foreach name [array names width] { set right [expr {max($right, $width($name))}] }
set right [expr {max($right, $mim_right)}]
set vss_x [expr {$block_left - 1.3}]
set vdd_x [expr {$right + 2.0}]
foreach item [array names track_pts] {
    lassign [split $item ,] zname net
    if {$net eq "VSS"} { lappend track_pts($item) $vss_x; via2 $vss_x [track_y $zname $net] }
    if {$net eq "VDD"} { lappend track_pts($item) $vdd_x; via2 $vdd_x [track_y $zname $net] }
}
hline metal4 $mim_vss_y [expr {$vss_x - 0.3}] [expr {$ring_r + 0.3}] 0.6
via3 $vss_x $mim_vss_y

# --------------------------------------------------------------------------
# paint, ports and write

foreach item [array names track_pts] {
    lassign [split $item ,] zname net
    set xs [lsort -real $track_pts($item)]
    if {[llength $xs] < 2 && ![info exists spine_x($net)]} continue
    hline metal2 [track_y $zname $net] [expr {[lindex $xs 0] - 0.25}] [expr {[lindex $xs end] + 0.25}] 0.3
}
foreach net {IBOTA IBCMFB VCM VGCM} { spine_point $net $y_top_edge }
spine_point BIAS_EN 0
foreach net [array names spine_pts] {
    set ys [lsort -real $spine_pts($net)]
    vline metal3 $spine_x($net) [expr {[lindex $ys 0] - 0.2}] [expr {[lindex $ys end] + 0.2}] 0.4
}
vline metal3 $vss_x 0 $y_top_edge 2.0
vline metal3 $vdd_x 0 $y_top_edge 2.0

foreach net {IBOTA IBCMFB VCM VGCM} { port_label $net metal3 $spine_x($net) [expr {$y_top_edge - 0.3}] }
port_label BIAS_EN metal3 $spine_x(BIAS_EN) 0.3
port_label VSS metal3 $vss_x [expr {$y_top_edge - 1.0}]
port_label VDD metal3 $vdd_x [expr {$y_top_edge - 1.0}]
# internal nets that the benches probe
foreach net {PGATE NDRAIN NGATE DEGEN MIRROR CASCODE KICK} {
    set zname [lindex $zones_of($net) 0]
    port_label $net metal2 [lindex $track_pts($zname,$net) 0] [track_y $zname $net]
}

gds write $outdir/vesal_bias.gds

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "vesal_bias: %.2f x %.2f um" [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]
quit -noprompt
