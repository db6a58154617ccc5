# vesal_core layout: capacitor array on top, switch row, OTA and CMFB rows below

set root [file dirname [file dirname [file normalize [info script]]]]
set outdir $root/build/gds
file mkdir $outdir
cd $outdir
source $root/layout/geometry.tcl

drc off
snap internal
cellname rename (UNNAMED) vesal_core

# Device sizes, keyed by the schematic's instance names. W and L are the
# schematic's; each unit is a separate generator cell of nf fingers, so the
# finger width is W / (nf * units). Below L = 0.26 the generator alternates
# the gate contacts between the ends of the fingers, so such devices take
# nf = 1. Resistors take one of the generator widths.
#   key            type W      L     nf units
set sizes {
    XOTA.XMENP     p    1      0.5   1  1
    XOTA.XMENN     n    0.5    0.5   1  1
    XOTA.XMB0      p    30     1     2  1
    XOTA.XMT1      p    150    1     5  2
    XOTA.XMT2      p    150    1     5  2
    XOTA.XMB1      p    30     1     2  1
    XOTA.XMB1N     n    12     0.5   2  1
    XOTA.XMB2      p    30     1     2  1
    XOTA.XMB2N     n    8      0.3   2  1
    XOTA.XMB3      p    30     1     2  1
    XOTA.XMB3N     n    6      0.5   1  1
    XOTA.XM1       p    240    0.25  1  20
    XOTA.XM2       p    240    0.25  1  20
    XOTA.XM3       n    90     0.5   5  3
    XOTA.XM4       n    90     0.5   5  3
    XOTA.XM5       n    20     0.3   5  1
    XOTA.XM6       n    20     0.3   5  1
    XOTA.XM7       p    60     1     2  2
    XOTA.XM8       p    60     1     2  2
    XOTA.XM7F      p    15     1     1  1
    XOTA.XM8F      p    15     1     1  1
    XOTA.XMC0      n    12     0.5   2  1
    XOTA.XMCA1     n    16     0.5   2  1
    XOTA.XMCA2     n    16     0.5   2  1
    XOTA.XMCB1     n    16     0.5   2  1
    XOTA.XMCB2     n    16     0.5   2  1
    XOTA.XMCD      p    15     1     1  1
    XOTA.XM9       n    102    0.5   1  17
    XOTA.XM10      n    102    0.5   1  17
    XOTA.XM11      p    119    0.5   1  17
    XOTA.XM12      p    119    0.5   1  17
    XOTA.XMPD1     p    1      0.5   1  1
    XOTA.XMPD2     p    1      0.5   1  1
    XOTA.XMPD3     p    2      0.5   1  1
    XOTA.XMPD4     n    1      0.5   1  1
    XOTA.XMPD5     n    1      0.5   1  1
    XOTA.XMPD6     n    1      0.5   1  1
    XOTA.XMPD7     n    0.5    0.5   1  1
    XOTA.XMPD8     n    0.5    0.5   1  1
    XOTA.XMPD9     n    0.42   1     1  1
    XOTA.XMPD10    n    0.42   1     1  1
    XOTA.XMPD11    n    1      0.5   1  1
    XOTA.XMPD12    n    1      0.5   1  1
    XOTA.XRB2      r    0.69   30.04 1  1
    XOTA.XRZ1      r    2.85   2.5   1  1
    XOTA.XRZ2      r    2.85   2.5   1  1
    XOTA.XCC1      c    25.5   25.5  1  1
    XOTA.XCC2      c    25.5   25.5  1  1
    XCMFB.XMB0     p    30     1     2  1
    XCMFB.XMB1     p    30     1     2  1
    XCMFB.XMB1N    n    12     0.5   2  1
    XCMFB.XMB2N    n    12     0.5   2  1
    XCMFB.XMR      p    7      0.5   1  1
    XCMFB.XS1N     n    1      0.15  1  1
    XCMFB.XS1P     p    1      0.15  1  1
    XCMFB.XS2N     n    1      0.15  1  1
    XCMFB.XS2P     p    1      0.15  1  1
    XCMFB.XS3N     n    1      0.15  1  1
    XCMFB.XS3P     p    1      0.15  1  1
    XCMFB.XS4N     n    1      0.15  1  1
    XCMFB.XS4P     p    1      0.15  1  1
    XCMFB.XS5N     n    1      0.15  1  1
    XCMFB.XS5P     p    1      0.15  1  1
    XCMFB.XS6N     n    1      0.15  1  1
    XCMFB.XS6P     p    1      0.15  1  1
    XCMFB.XS7N     n    1      0.15  1  1
    XCMFB.XS7P     p    1      0.15  1  1
    XCMFB.XS8N     n    1      0.15  1  1
    XCMFB.XS8P     p    1      0.15  1  1
    XSW.XSINPN     n    4      0.15  1  1
    XSW.XSINPP     p    1      0.15  1  1
    XSW.XSXPN      n    4      0.15  1  1
    XSW.XSXPP      p    1      0.15  1  1
    XSW.XSFPN      n    4      0.15  1  1
    XSW.XSFPP      p    1      0.15  1  1
    XSW.XSFOPN     n    24     0.15  1  4
    XSW.XSFOPP     p    6      0.15  1  1
    XSW.XSGPN      n    1      0.15  1  1
    XSW.XSGPP      p    0.42   0.15  1  1
    XSW.XSLPN      n    8      0.15  1  1
    XSW.XSLPP      p    2      0.15  1  1
    XSW.XSKPN      n    2      0.15  1  1
    XSW.XSKPP      p    0.42   0.15  1  1
    XSW.XSLVPN     n    4      0.15  1  1
    XSW.XSLVPP     p    1      0.15  1  1
    XSW.XSINNN     n    4      0.15  1  1
    XSW.XSINNP     p    1      0.15  1  1
    XSW.XSXNN      n    4      0.15  1  1
    XSW.XSXNP      p    1      0.15  1  1
    XSW.XSFNN      n    4      0.15  1  1
    XSW.XSFNP      p    1      0.15  1  1
    XSW.XSFONN     n    24     0.15  1  4
    XSW.XSFONP     p    6      0.15  1  1
    XSW.XSGNN      n    1      0.15  1  1
    XSW.XSGNP      p    0.42   0.15  1  1
    XSW.XSLNN      n    8      0.15  1  1
    XSW.XSLNP      p    2      0.15  1  1
    XSW.XSKNN      n    2      0.15  1  1
    XSW.XSKNP      p    0.42   0.15  1  1
    XSW.XSLVNN     n    4      0.15  1  1
    XSW.XSLVNP     p    1      0.15  1  1
}

# Connections, from the three block schematics (MOS: D G S B, resistor and
# MIM: first terminal first). The switches' F nodes are SFP and SFN here.
set conn {
    XOTA.XMENP {ENB EN VDD VDD}
    XOTA.XMENN {ENB EN VSS VSS}
    XOTA.XMB0 {IBOTA IBOTA VDD VDD}
    XOTA.XMT1 {TAIL IBOTA VDD VDD}
    XOTA.XMT2 {TAIL IBOTA VDD VDD}
    XOTA.XMB1 {VBN1 IBOTA VDD VDD}
    XOTA.XMB1N {VBN1 VBN1 VSS VSS}
    XOTA.XMB2 {VBN2 IBOTA VDD VDD}
    XOTA.XRB2 {VBN2 VBN2R}
    XOTA.XMB2N {VBN2R VBN2R VSS VSS}
    XOTA.XMB3 {VREF1 IBOTA VDD VDD}
    XOTA.XMB3N {VREF1 VREF1 VSS VSS}
    XOTA.XM1 {FP GP TAIL TAIL}
    XOTA.XM2 {FN GN TAIL TAIL}
    XOTA.XM3 {FP VBN1 VSS VSS}
    XOTA.XM4 {FN VBN1 VSS VSS}
    XOTA.XM5 {O1N VBN2 FP VSS}
    XOTA.XM6 {O1P VBN2 FN VSS}
    XOTA.XM7 {O1N VCMB VDD VDD}
    XOTA.XM8 {O1P VCMB VDD VDD}
    XOTA.XM7F {O1N IBOTA VDD VDD}
    XOTA.XM8F {O1P IBOTA VDD VDD}
    XOTA.XMC0 {CTAIL VBN1 VSS VSS}
    XOTA.XMCA1 {VDD O1P CTAIL VSS}
    XOTA.XMCA2 {VDD O1N CTAIL VSS}
    XOTA.XMCB1 {VCMB VREF1 CTAIL VSS}
    XOTA.XMCB2 {VCMB VREF1 CTAIL VSS}
    XOTA.XMCD {VCMB VCMB VDD VDD}
    XOTA.XM9 {OUTP O1N VSS VSS}
    XOTA.XM10 {OUTN O1P VSS VSS}
    XOTA.XM11 {OUTP CMC VDD VDD}
    XOTA.XM12 {OUTN CMC VDD VDD}
    XOTA.XCC1 {O1N ZP}
    XOTA.XRZ1 {ZP OUTP}
    XOTA.XCC2 {O1P ZN}
    XOTA.XRZ2 {ZN OUTN}
    XOTA.XMPD1 {IBOTA EN VDD VDD}
    XOTA.XMPD2 {VCMB EN VDD VDD}
    XOTA.XMPD3 {CMC EN VDD VDD}
    XOTA.XMPD4 {VBN1 ENB VSS VSS}
    XOTA.XMPD5 {VBN2 ENB VSS VSS}
    XOTA.XMPD6 {VREF1 ENB VSS VSS}
    XOTA.XMPD7 {O1P ENB VSS VSS}
    XOTA.XMPD8 {O1N ENB VSS VSS}
    XOTA.XMPD9 {GP ENB VSS VSS}
    XOTA.XMPD10 {GN ENB VSS VSS}
    XOTA.XMPD11 {OUTP ENB VSS VSS}
    XOTA.XMPD12 {OUTN ENB VSS VSS}
    XCMFB.XMB0 {IBCMFB IBCMFB VDD VDD}
    XCMFB.XMB1 {VN IBCMFB VDD VDD}
    XCMFB.XMB1N {VN VN VSS VSS}
    XCMFB.XMB2N {VB VN VSS VSS}
    XCMFB.XMR {VB VB VDD VDD}
    XCMFB.XCSP {OUTP CMC}
    XCMFB.XCSN {OUTN CMC}
    XCMFB.XCRP {RPO RPC}
    XCMFB.XCRN {RNO RNC}
    XCMFB.XS1N {RPO P2 VCM VSS}
    XCMFB.XS1P {RPO P2B VCM VDD}
    XCMFB.XS2N {RPC P2 VB VSS}
    XCMFB.XS2P {RPC P2B VB VDD}
    XCMFB.XS3N {RNO P2 VCM VSS}
    XCMFB.XS3P {RNO P2B VCM VDD}
    XCMFB.XS4N {RNC P2 VB VSS}
    XCMFB.XS4P {RNC P2B VB VDD}
    XCMFB.XS5N {RPO P1 OUTP VSS}
    XCMFB.XS5P {RPO P1B OUTP VDD}
    XCMFB.XS6N {RPC P1 CMC VSS}
    XCMFB.XS6P {RPC P1B CMC VDD}
    XCMFB.XS7N {RNO P1 OUTN VSS}
    XCMFB.XS7P {RNO P1B OUTN VDD}
    XCMFB.XS8N {RNC P1 CMC VSS}
    XCMFB.XS8P {RNC P1B CMC VDD}
    XSW.XSINPN {INP P2 XP VSS}
    XSW.XSINPP {INP P2B XP VDD}
    XSW.XSXPN {XP P1 VCM VSS}
    XSW.XSXPP {XP P1B VCM VDD}
    XSW.XSFPN {SFP P1 VCM VSS}
    XSW.XSFPP {SFP P1B VCM VDD}
    XSW.XSFOPN {SFP P2 OUTN VSS}
    XSW.XSFOPP {SFP P2B OUTN VDD}
    XSW.XSGPN {GP P1E KP VSS}
    XSW.XSGPP {GP P1EB KP VDD}
    XSW.XSLPN {LP P1 OUTN VSS}
    XSW.XSLPP {LP P1B OUTN VDD}
    XSW.XSKPN {KP P2 VGCM VSS}
    XSW.XSKPP {KP P2B VGCM VDD}
    XSW.XSLVPN {LP P2 VCM VSS}
    XSW.XSLVPP {LP P2B VCM VDD}
    XSW.XSINNN {INN P2 XN VSS}
    XSW.XSINNP {INN P2B XN VDD}
    XSW.XSXNN {XN P1 VCM VSS}
    XSW.XSXNP {XN P1B VCM VDD}
    XSW.XSFNN {SFN P1 VCM VSS}
    XSW.XSFNP {SFN P1B VCM VDD}
    XSW.XSFONN {SFN P2 OUTP VSS}
    XSW.XSFONP {SFN P2B OUTP VDD}
    XSW.XSGNN {GN P1E KN VSS}
    XSW.XSGNP {GN P1EB KN VDD}
    XSW.XSLNN {LN P1 OUTP VSS}
    XSW.XSLNP {LN P1B OUTP VDD}
    XSW.XSKNN {KN P2 VGCM VSS}
    XSW.XSKNP {KN P2B VGCM VDD}
    XSW.XSLVNN {LN P2 VCM VSS}
    XSW.XSLVNP {LN P2B VCM VDD}
}

# Capacitor array of 250 fF units (Cin, Cf, CL, Cs and Cr): the instance and
# the plate nets, top first, of each kind of unit. Rows 1 to 4 and columns 1
# to 7 are active, the ring around them is dummies.
set unit_cap 11
array set cap_key {
    CLP XSW.XCLP   CLN XSW.XCLN   CFP XSW.XCFP   CFN XSW.XCFN
    CINP XSW.XCINP CINN XSW.XCINN CSP XCMFB.XCSP CSN XCMFB.XCSN
    CRP XCMFB.XCRP CRN XCMFB.XCRN
}
array set cap_nets {
    CLP {KP LP}    CLN {KN LN}
    CFP {XP SFP}   CFN {XN SFN}
    CINP {GP XP}   CINN {GN XN}
    CSP {OUTP CMC} CSN {OUTN CMC}
    CRP {RPO RPC}  CRN {RNO RNC}
}
# Each half column holds one capacitor as P N N P, mirrored as N P P N, so
# the P and N units of every capacitor share one centroid.
set cap_columns {
    {CLP CLN CLN CLP}
    {CFP CFN CFN CFP}
    {CINP CINN CINN CINP}
    {CRP CSP CSN CRN}
    {CINN CINP CINP CINN}
    {CFN CFP CFP CFN}
    {CLN CLP CLP CLN}
}
# metal3 lines in the gap left of each column, left to right. Units left of
# the centre column send their top plate left and their bottom plate right;
# the right half is drawn mirrored, so the wiring is too. In the two centre
# gaps a VSS line keeps the X lines off the CMFB's nets, and the X lines take
# mirrored places. Beside Cin a VSS line keeps the G lines off the F lines,
# which carry the opposite output in the hold and would add positive
# feedback onto the floating G nodes.
set cap_gaps {
    {}
    {KP KN}
    {LP LN XP XN}
    {SFP SFN VSS GP GN}
    {XP XN VSS OUTP OUTN RPO RNO}
    {RPC CMC RNC VSS XP XN}
    {GP GN VSS SFP SFN}
    {XP XN LP LN}
    {KP KN}
    {}
}

# Phase lines enter the switch row from both sides and are joined below the
# OTA, so none of them passes the G and X wires in the middle.
set phases {P1 P1B P2 P2B P1E P1EB}

# Spines of the OTA block (x in um, P side negative)
array set spine_x {
    O1N -16  O1P 16
    FP -17   FN 17
    VBN2 -18 VBN1 18
    TAIL -19 VCMB 19
    IBOTA -20 VREF1 20
    ENB -21  EN 21
    VN -23   VBN2R 23
    IBCMFB -24
}

# --------------------------------------------------------------------------
# zones, tracks and spines
#
# Every net is a horizontal metal2 track in a zone above or below a device
# row, joined between zones by vertical metal3 spines. Source, drain, gate and
# body strips (metal1) run from the devices into their zone and drop a via on
# their own net's track, so wires only ever cross on different layers. Track
# points collect the x of every via on a track, spine points the y of every
# via on a spine; both are painted once everything is placed.

set pitch 0.6
array set zone_y {}
array set zone_dir {}
array set zone_nets {}
array set zone_split {}
array set track_pts {}
array set spine_pts {}
array set spine_net {}
array set spine_at {}

proc zone {name y0 dir nets {split 0}} {
    global zone_y zone_dir zone_nets zone_split
    set zone_y($name) $y0
    set zone_dir($name) $dir
    set zone_nets($name) $nets
    set zone_split($name) $split
}

proc zone_height {nets} {
    global pitch
    return [expr {[llength $nets] * $pitch + 0.6}]
}

# track key: the net, with a side suffix in split zones
proc track_key {zname net x} {
    global zone_split
    if {$zone_split($zname)} {
        return [expr {$x < 0 ? "$net<" : "$net>"}]
    }
    return $net
}

# A track entry may name two nets as A|B, one on each side of the axis.
proc track_y {zname net} {
    global zone_y zone_dir zone_nets pitch
    set index -1
    set i 0
    foreach entry $zone_nets($zname) {
        if {$net in [split $entry |]} {
            set index $i
            break
        }
        incr i
    }
    if {$index < 0} { error "net $net has no track in zone $zname" }
    return [expr {$zone_y($zname) + $zone_dir($zname) * (0.3 + $index * $pitch)}]
}

proc track_point {zname net x} {
    global track_pts
    lappend track_pts($zname,[track_key $zname $net $x]) $x
}

# a metal1 strip from y_from into zone zname, ending on net's track
proc strip_to {zname net x y_from} {
    set ty [track_y $zname $net]
    set w 0.23
    if {$ty > $y_from} {
        vline metal1 $x $y_from [expr {$ty + 0.17}] $w
    } else {
        vline metal1 $x [expr {$ty - 0.17}] $y_from $w
    }
    via1 $x $ty
    track_point $zname $net $x
}

proc spine {name net x} {
    global spine_net spine_at spine_pts
    set spine_net($name) $net
    set spine_at($name) $x
    set spine_pts($name) {}
}

# via2 from a spine onto its net's track in a zone
proc spine_tap {name zname {key ""}} {
    global spine_net spine_at spine_pts
    set net $spine_net($name)
    set x $spine_at($name)
    set y [track_y $zname $net]
    if {$key eq ""} { set key [track_key $zname $net $x] }
    global track_pts
    lappend track_pts($zname,$key) $x
    lappend spine_pts($name) $y
    via2 $x $y
}

proc spine_point {name y} {
    global spine_pts
    lappend spine_pts($name) $y
}

proc paint_tracks {} {
    global track_pts zone_split
    foreach item [array names track_pts] {
        lassign [split $item ,] zname key
        set net [string trimright $key "<>"]
        set xs [lsort -real $track_pts($item)]
        set y [track_y $zname $net]
        hline metal2 $y [expr {[lindex $xs 0] - 0.25}] [expr {[lindex $xs end] + 0.25}] 0.3
    }
}

proc paint_spines {} {
    global spine_pts spine_at
    foreach name [array names spine_pts] {
        set ys [lsort -real $spine_pts($name)]
        if {[llength $ys] == 0} continue
        vline metal3 $spine_at($name) [expr {[lindex $ys 0] - 0.2}] [expr {[lindex $ys end] + 0.2}] 0.4
    }
}

# --------------------------------------------------------------------------
# devices

array set size {}
foreach {key type W L nf units} $sizes {
    set size($key) [list $type $W $L $nf $units]
}
array set nets $conn
array set unit_count {}
set mirror_strips 0

proc gen_name {key} {
    global unit_count
    if {![info exists unit_count($key)]} { set unit_count($key) 0 }
    incr unit_count($key)
    return "[string map {. _} $key]_$unit_count($key)"
}

# Outline of a MOS unit, from the generator's rules: width and height of the
# guard ring, measured between ring centres.
proc mos_outline {type w l nf} {
    set dx [expr {$l + 0.29}]
    set gx [expr {$nf * $dx + 1.14}]
    set gy [expr {$type eq "n" ? $w + 1.26 : $w + 1.305}]
    return [list $gx $gy $dx]
}

# Place one MOS unit with its guard ring's lower-left corner at (x0, y0) and
# wire it: strips into zone sd, the gate riser into zone g. orient "down"
# puts the gate contacts on top and the strips below, "up" the reverse.
proc mos_unit {inst type w l nf x0 y0 orient dnet gnet snet sd g {bnet ""} {riser -1}} {
    if {$nf > 1 && $l < 0.26} { error "$inst: L = $l needs nf = 1" }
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
    set s [expr {$orient eq "up" ? 1 : -1}]
    set topc [expr {$orient eq "up" ? 0 : 1}]
    set botc [expr {1 - $topc}]
    set viagl [expr {$bnet ne "" ? 100 : 0}]
    box [um $x0] [um $y0] [um $x0] [um $y0]
    magic::gencell $cell $inst w $w l $l nf $nf guard 1 topc $topc botc $botc \
        viagl $viagl
    set cx [expr {$x0 + $gx / 2.0}]
    set cy [expr {$y0 + $gy / 2.0}]
    set dcy [expr {$cy + $s * $off}]
    # strips leave the diffusion on the far side from the gate contacts
    set yedge [expr {$dcy + $s * $w / 2.0}]
    # right-half units of a mirrored row swap drain and source strips
    global mirror_strips
    if {$mirror_strips && $x0 > 0 && $nf % 2 == 1} {
        lassign [list $snet $dnet] dnet snet
    }
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$cx + ($i - $nf / 2.0) * $dx}]
        strip_to $sd [expr {$i % 2 == 0 ? $dnet : $snet}] $x $yedge
    }
    set py [expr {$cy - $s * ($w / 2.0 + $padoff)}]
    set gx0 [expr {$cx + (0.5 - $nf / 2.0) * $dx}]
    set gx1 [expr {$cx + ($nf - 0.5 - $nf / 2.0) * $dx}]
    if {$nf > 1} {
        hline metal1 $py [expr {$gx0 - 0.15}] [expr {$gx1 + 0.15}] 0.23
    }
    if {$riser < 0} { set riser [expr {$nf / 2}] }
    set rx [expr {$cx + ($riser + 0.5 - $nf / 2.0) * $dx}]
    strip_to $g $gnet $rx $py
    if {$bnet ne ""} {
        # ring's left side, metal1 from the generator
        strip_to $sd $bnet [expr {$x0}] [expr {$cy + $s * ($gy / 2.0 - 0.1)}]
    }
    return [list $gx $gy]
}

# Vertical poly resistor, ring's lower-left at (x0, y0); the lower contact
# goes to zone lo, the upper to zone hi.
proc res_cell {w} {
    return sky130::sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
}

proc res_unit {inst w l x0 y0 lonet hinet lo hi} {
    box [um $x0] [um $y0] [um $x0] [um $y0]
    magic::gencell [res_cell $w] $inst l $l guard 1
    set gx [expr {$w + 1.13}]
    set gy [expr {$l + 5.29}]
    set cx [expr {$x0 + $gx / 2.0}]
    strip_to $lo $lonet $cx [expr {$y0 + 1.6}]
    strip_to $hi $hinet $cx [expr {$y0 + $gy - 1.6}]
    return [list $gx $gy]
}

# The same resistor turned on its side, both contacts into zone sd
proc res_flat {inst w l x0 y0 lnet rnet sd} {
    box [um $x0] [um $y0] [um $x0] [um $y0]
    magic::gencell [res_cell $w] $inst l $l guard 1
    select cell $inst
    rotate 90
    select clear
    set gx [expr {$l + 5.29}]
    set gy [expr {$w + 1.13}]
    set cy [expr {$y0 + $gy / 2.0}]
    strip_to $sd $lnet [expr {$x0 + 1.65}] $cy
    strip_to $sd $rnet [expr {$x0 + $gx - 1.65}] $cy
    return [list $gx $gy]
}

# substrate tap ring through the given corners
proc tap_ring {xl yl xr yr} {
    foreach {a b c d} [list $xl $yl $xr $yl  $xl $yr $xr $yr  $xl $yl $xl $yr  $xr $yl $xr $yr] {
        rect psubdiff [expr {$a - 0.235}] [expr {$b - 0.235}] [expr {$c + 0.235}] [expr {$d + 0.235}]
        rect locali [expr {$a - 0.165}] [expr {$b - 0.165}] [expr {$c + 0.165}] [expr {$d + 0.165}]
        rect psubdiffcont [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
    }
}

# one n-well over a group of abutting PMOS units
proc well_group {group} {
    if {[llength $group] == 0} return
    if {[lindex $group 0 0] ne "p"} return
    set xl 1e9; set yl 1e9; set xr -1e9; set yr -1e9
    foreach unit $group {
        lassign $unit type a b c d
        set xl [expr {min($xl, $a)}]; set yl [expr {min($yl, $b)}]
        set xr [expr {max($xr, $c)}]; set yr [expr {max($yr, $d)}]
    }
    rect nwell [expr {$xl - 0.4}] [expr {$yl - 0.4}] [expr {$xr + 0.4}] [expr {$yr + 0.4}]
}

# width of a list of row items, with the gaps that unequal rings get
proc row_width {items} {
    global size
    set total 0
    set prev {}
    foreach item $items {
        set total [expr {$total + [item_width $item]}]
        lassign $item kind key
        if {$kind eq "g" || $kind eq "r"} { set prev {}; continue }
        lassign $size($key) type W L nf units
        set gy [lindex [mos_outline $type [expr {double($W) / ($nf * $units)}] $L $nf] 1]
        if {$prev ne "" && abs($prev - $gy) > 0.001} { set total [expr {$total + 0.6}] }
        set prev $gy
    }
    return $total
}

# width of one row item
proc item_width {item} {
    global size
    lassign $item kind key
    switch $kind {
        g { return $key }
        r {
            lassign $size($key) type W L
            if {$L > 10} { return [expr {$L + 5.29}] }
            return [expr {$W + 1.13}]
        }
        default {
            lassign $size($key) type W L nf units
            set w [expr {double($W) / ($nf * $units)}]
            return [lindex [mos_outline $type $w $L $nf] 0]
        }
    }
}

# A row of devices, centred on x = 0 unless x0 is given. Items:
#   {u KEY}       the next unit of KEY
#   {d KEY NET}   a dummy shaped like KEY with every terminal on NET
#   {b ...}       as u or d, and strap the guard ring to the body net
#   {r KEY}       a resistor
#   {g WIDTH}     a gap
proc row {items y0 orient sd g {x0 ""} {riser -1}} {
    global size nets
    set total [row_width $items]
    if {$x0 eq ""} { set x0 [expr {-$total / 2.0}] }
    set x $x0
    set height 0
    set prev {}
    set group {}
    foreach item [concat $items {{g 0}}] {
        set kind [lindex $item 0]
        set key [lindex $item 1]
        set strap 0
        if {$kind eq "g" || $kind eq "r"} {
            well_group $group
            set group {}
            set prev {}
        }
        if {$kind eq "b"} {
            set strap 1
            set kind [expr {[llength $item] > 2 ? "d" : "u"}]
        }
        switch $kind {
            g {
                set x [expr {$x + $key}]
                continue
            }
            r {
                lassign $size($key) type W L
                lassign $nets($key) n1 n2
                if {$L > 10} {
                    lassign [res_flat [gen_name $key] $W $L $x $y0 $n1 $n2 $sd] gx gy
                } elseif {$orient eq "down"} {
                    lassign [res_unit [gen_name $key] $W $L $x $y0 $n1 $n2 $sd $g] gx gy
                } else {
                    lassign [res_unit [gen_name $key] $W $L $x $y0 $n1 $n2 $g $sd] gx gy
                }
            }
            u - d {
                lassign $size($key) type W L nf units
                set w [expr {double($W) / ($nf * $units)}]
                if {$kind eq "u"} {
                    lassign $nets($key) dn gn sn bn
                    set inst [gen_name $key]
                } else {
                    set dn [lindex $item 2]
                    set gn $dn
                    set sn $dn
                    set bn $dn
                    set inst [gen_name dummy]
                }
                lassign [mos_outline $type $w $L $nf] gx gy
                # Units of one type abut, so their guard rings merge. Rings
                # of unequal height must not partly overlap: those get a gap
                # and a local-interconnect bridge along the aligned side.
                if {$prev ne ""} {
                    lassign $prev ptype pgy
                    if {$ptype ne $type} { error "row: $type unit next to $ptype without a gap" }
                    if {abs($pgy - $gy) > 0.001} {
                        rect locali $x [expr {$y0 - 0.085}] [expr {$x + 0.6}] [expr {$y0 + 0.085}]
                        set x [expr {$x + 0.6}]
                    }
                }
                set prev [list $type $gy]
                set yb $y0
                if {$orient eq "up"} { set yb [expr {$y0 - $gy}] }
                lappend group [list $type $x $yb [expr {$x + $gx}] [expr {$yb + $gy}]]
                mos_unit $inst $type $w $L $nf $x $yb $orient $dn $gn $sn $sd $g \
                    [expr {$strap ? $bn : ""}] $riser
            }
        }
        if {$gy > $height} { set height $gy }
        set x [expr {$x + $gx}]
    }
    return [list $x0 $x $height]
}

# --------------------------------------------------------------------------
# capacitor array

proc cap_unit {inst w l x0 y0} {
    box [um $x0] [um $y0] [um $x0] [um $y0]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $inst w $w l $l
}

# Column origins. A line keeps 1.34 um from every capm and 0.4 um from the
# wide bottom plates, each with 0.2 um to spare; where these edges sit
# depends on whether the unit is mirrored.
set cap_w $unit_cap
set cap_pitch_y [expr {$cap_w + 1.8}]

proc cap_mirrored {c} { return [expr {$c >= 5}] }

proc gap_start {c} {
    global cap_w
    return [expr {$cap_w + ([cap_mirrored [expr {$c - 1}]] ? 3.4 : 2.66)}]
}

proc gap_span {c} {
    global cap_gaps
    set n [llength [lindex $cap_gaps $c]]
    return [expr {[gap_start $c] + max($n - 1, 0) + ([cap_mirrored $c] ? 0.8 : 1.54)}]
}

# The two centre gaps hold different lines, so the narrower one is padded
# next to the centre column. The columns either side are then exact mirror
# images about x = 0, as the switch row and the channel are.
set centre_pad [expr {[gap_span 4] - [gap_span 5]}]
set pad_lines [lrepeat 10 0.0]
set pad_gap [lrepeat 10 0.0]
if {$centre_pad > 0} {
    lset pad_lines 5 $centre_pad
    lset pad_gap 5 $centre_pad
} else {
    lset pad_gap 4 [expr {-$centre_pad}]
}

set col_x {}
set x 0
for {set c 0} {$c < 9} {incr c} {
    if {$c > 0} { set x [expr {$x + [gap_span $c] + [lindex $pad_gap $c]}] }
    lappend col_x $x
}
# centre column 4 on x = 0
set shift [expr {-([lindex $col_x 4] + ($cap_w + 1.86) / 2.0)}]
set col_x [lmap v $col_x {expr {$v + $shift}}]

proc gap_line_x {c k} {
    global col_x pad_lines
    return [expr {[lindex $col_x [expr {$c - 1}]] + [gap_start $c] + [lindex $pad_lines $c] + $k}]
}

# --------------------------------------------------------------------------
# rows

# A row of devices between two zones. segments: {x0 items} pairs, x0 ""
# centres the items on x = 0; commands in the items are run in the caller.
# Returns the x extent of the devices.
proc place_row {name orient lower_nets upper_nets segments {riser -1} {split_lo 0} {split_hi 0}} {
    global y size
    set expanded {}
    foreach {x0 items} $segments { lappend expanded $x0 [uplevel 1 [list subst $items]] }
    set segments $expanded
    zone ${name}_lo $y 1 $lower_nets $split_lo
    set base [expr {$y + [zone_height $lower_nets] + 1.2}]
    if {$orient eq "down"} {
        set sd ${name}_lo
        set g ${name}_hi
    } else {
        set sd ${name}_hi
        set g ${name}_lo
    }
    set height 0
    foreach {x0 items} $segments {
        foreach item $items {
            lassign $item kind key
            if {$kind eq "g"} continue
            lassign $size($key) type W L nf units
            if {$type eq "r"} {
                set h [expr {$L > 10 ? $W + 1.13 : $L + 5.29}]
            } else {
                set w [expr {double($W) / ($nf * $units)}]
                set h [lindex [mos_outline $type $w $L $nf] 1]
            }
            if {$h > $height} { set height $h }
        }
    }
    set top [expr {$base + $height + 1.2}]
    zone ${name}_hi $top 1 $upper_nets $split_hi
    set xl 1e9
    set xr -1e9
    foreach {x0 items} $segments {
        if {$orient eq "down"} {
            lassign [row $items $base down $sd $g $x0 $riser] a b
        } else {
            lassign [row $items [expr {$base + $height}] up $sd $g $x0 $riser] a b
        }
        set xl [expr {min($xl, $a)}]
        set xr [expr {max($xr, $b)}]
    }
    set y [expr {$top + [zone_height $upper_nets] + 1.0}]
    global row_box
    set row_box($name) [list $xl $base $xr [expr {$base + $height}]]
    return [list $xl $xr]
}

# every unit of KEY, and two matched devices unit by unit
proc units {key {count ""}} {
    global size
    if {$count eq ""} { set count [lindex $size($key) 4] }
    return [lrepeat $count [list u $key]]
}

proc alternate {a b {count ""}} {
    global size
    if {$count eq ""} { set count [lindex $size($a) 4] }
    set out {}
    for {set k 0} {$k < $count} {incr k} { lappend out [list u $a] [list u $b] }
    return $out
}

# mirror a list of row items for the N half
proc mirror {items} {
    set out {}
    foreach item [lreverse $items] {
        lappend out [string map {XSINP XSINN XSXP XSXN XSFP XSFN XSFOP XSFON
            XSGP XSGN XSLP XSLN XSKP XSKN XSLVP XSLVN XS1 XS3 XS2 XS4
            XS5 XS7 XS6 XS8} $item]
    }
    # the body strap belongs on the new leftmost unit of each group
    set fixed {}
    set first 1
    foreach item $out {
        set kind [lindex $item 0]
        if {$kind eq "g"} {
            set first 1
            lappend fixed $item
            continue
        }
        if {$kind eq "b"} { set item [lreplace $item 0 0 [expr {[llength $item] > 2 ? "d" : "u"}]] }
        if {$first} { set item [lreplace $item 0 0 b] }
        set first 0
        lappend fixed $item
    }
    return $fixed
}

# --------------------------------------------------------------------------
# floorplan, from the bottom up

array set row_box {}

# bottom zone: the phase lines of both halves meet here
set y 1.0
zone join $y 1 $phases
set y [expr {$y + [zone_height $phases] + 1.0}]

# NMOS bias, enable and CM loop; CM pairs as B A A B with dummies
place_row bias_n down \
    {VSS VDD ENB VBN1 VBN2 VREF1 VN VB CTAIL VCMB VBN2R} \
    {VSS EN ENB VN VBN1 VREF1 O1N O1P VBN2R} {
    "" {
        {b XOTA.XMENN} {u XOTA.XMPD4} {u XOTA.XMPD5} {u XOTA.XMPD6} {g 2.4}
        {b XCMFB.XMB1N} {u XCMFB.XMB2N} {g 2.4}
        {b XOTA.XMB1N} {u XOTA.XMC0} {d XOTA.XMCB1 VSS} {u XOTA.XMCB1}
        {u XOTA.XMCA2} {u XOTA.XMCA1} {u XOTA.XMCB2} {d XOTA.XMCB1 VSS}
        {u XOTA.XMB3N} {u XOTA.XMB2N} {g 2.4} {r XOTA.XRB2}
    }
}

# PMOS bias and tail
place_row bias_p down \
    {VSS VDD ENB IBOTA VCMB IBCMFB VN VBN1 VBN2 TAIL VREF1} \
    {VDD EN IBCMFB IBOTA} {
    "" {
        {b XOTA.XMENP} {u XOTA.XMPD1} {u XOTA.XMPD2} {g 2.4}
        {b XCMFB.XMB0} {u XCMFB.XMB1} {g 2.4}
        {b XOTA.XMB0 VDD} {u XOTA.XMB1} {u XOTA.XMB2} [units XOTA.XMT1]
        {u XOTA.XMB0} [units XOTA.XMT2] {u XOTA.XMB3} {d XOTA.XMB0 VDD}
    }
}

# output PMOS with the CMFB replica and the CMC clamp
place_row out_p down {VSS VDD VB OUTP OUTN CMC} {VDD VB CMC EN} {
    "" {
        {b XCMFB.XMR} {g 2.4}
        {b XOTA.XM11 VDD} [alternate XOTA.XM11 XOTA.XM12] {d XOTA.XM11 VDD} {g 2.4}
        {b XOTA.XMPD3}
    }
}

# output NMOS with the nulling resistors at the ends
place_row out_n down {VSS ZP ZN OUTP OUTN} {VSS O1N O1P ENB OUTP OUTN} {
    "" {
        {r XOTA.XRZ1} {g 2.4} {b XOTA.XMPD11} {g 2.4}
        {b XOTA.XM9 VSS} [alternate XOTA.XM9 XOTA.XM10] {d XOTA.XM9 VSS} {g 2.4}
        {b XOTA.XMPD12} {g 2.4} {r XOTA.XRZ2}
    }
}

# top current sources, interdigitated, the bias-fed pair split in two groups
set left_7f [expr {([lindex $size(XOTA.XM7F) 4] + 1) / 2}]
set right_7f [expr {[lindex $size(XOTA.XM7F) 4] / 2}]
set right_group {}
if {$right_7f > 0} {
    set right_group [concat {{g 2.4} {b XOTA.XM7F VDD}} [alternate XOTA.XM7F XOTA.XM8F $right_7f] {{d XOTA.XM7F VDD}}]
}
place_row top_p down {VSS VDD VCMB O1N O1P} {VDD VCMB IBOTA} {
    "" {
        {b XOTA.XMCD} {g 2.4}
        {b XOTA.XM7F VDD} [alternate XOTA.XM7F XOTA.XM8F $left_7f] {d XOTA.XM7F VDD} {g 2.4}
        {b XOTA.XM7 VDD} [alternate XOTA.XM7 XOTA.XM8] {d XOTA.XM7 VDD} $right_group
    }
}

# cascodes with the first-stage clamps
place_row casc_n down {VSS FP FN O1N O1P} {VSS ENB VBN2} {
    "" {
        {b XOTA.XMPD8} {g 2.4}
        {b XOTA.XM5 VSS} [alternate XOTA.XM5 XOTA.XM6] {d XOTA.XM5 VSS} {g 2.4}
        {b XOTA.XMPD7}
    }
}

# folding sinks with the input clamps
place_row sink_n down {VSS GP GN FP FN} {VSS ENB VBN1} {
    "" {
        {b XOTA.XMPD9} {g 2.4}
        {b XOTA.XM3 VSS} [alternate XOTA.XM3 XOTA.XM4] {d XOTA.XM3 VSS} {g 2.4}
        {b XOTA.XMPD10}
    }
}

# input pair: B A A B below A B B A, repeated, in one n-well tied to TAIL,
# gates in the zone between the two rows
lassign $size(XOTA.XM1) type W L nf units
set pair_w [expr {double($W) / ($nf * $units)}]
lassign [mos_outline p $pair_w $L $nf] pair_gx pair_h
set pair_lower {}
set pair_upper {}
for {set k 0} {$k < $units / 4} {incr k} {
    lappend pair_lower {u XOTA.XM2} {u XOTA.XM1} {u XOTA.XM1} {u XOTA.XM2}
    lappend pair_upper {u XOTA.XM1} {u XOTA.XM2} {u XOTA.XM2} {u XOTA.XM1}
}
set pair_lower [concat {{b XOTA.XM1 TAIL}} $pair_lower {{d XOTA.XM1 TAIL}}]
set pair_upper [concat {{b XOTA.XM1 TAIL}} $pair_upper {{d XOTA.XM1 TAIL}}]
# Risers of the two rows share the gate zone, so they must not line up:
# single fingers shift the upper row by half a unit, wider units take
# their risers from opposite ends.
set pair_x [expr {-[row_width $pair_lower] / 2.0}]
if {$nf == 1} {
    set shift [expr {$pair_gx / 2.0}]
    set riser_lo 0
    set riser_hi 0
} else {
    set shift 0
    set riser_lo 1
    set riser_hi [expr {$nf - 2}]
}
zone pair_lo $y 1 {VSS FP FN TAIL}
set base_lo [expr {$y + [zone_height {VSS FP FN TAIL}] + 1.2}]
set mid [expr {$base_lo + $pair_h + 1.2}]
zone pair_mid $mid 1 {GP TAIL GN}
set base_hi [expr {$mid + [zone_height {GP TAIL GN}] + 1.2}]
set top_hi [expr {$base_hi + $pair_h}]
zone pair_hi [expr {$top_hi + 1.2}] 1 {FP FN TAIL VSS}
lassign [row $pair_lower $base_lo down pair_lo pair_mid [expr {$pair_x - $shift / 2.0}] $riser_lo] pxl pxr
row $pair_upper $top_hi up pair_hi pair_mid [expr {$pair_x + $shift / 2.0}] $riser_hi
set pxl [expr {$pxl - $shift}]
set pxr [expr {$pxr + $shift}]
rect nwell [expr {$pxl - 0.5}] [expr {$base_lo - 0.5}] [expr {$pxr + 0.5}] [expr {$top_hi + 0.5}]
set row_box(pair) [list $pxl $base_lo $pxr $top_hi]

# a VSS track between the pair's drains and the phase lines above
track_point pair_hi VSS [expr {$pxl - 2.5}]
track_point pair_hi VSS [expr {$pxr + 2.5}]

# substrate ring around the pair's well, on VSS
set ring_y [expr {$base_lo - 1.7}]
tap_ring [expr {$pxl - 1.7}] $ring_y [expr {$pxr + 1.7}] [expr {$top_hi + 1.7}]
set ring_x [expr {$pxl - 1.7}]
rect mcon [expr {$ring_x - 0.085}] [expr {$ring_y - 0.085}] [expr {$ring_x + 0.085}] [expr {$ring_y + 0.085}]
strip_to pair_lo VSS $ring_x [expr {$ring_y + 0.2}]

set y [expr {$top_hi + 1.2 + [zone_height {FP FN TAIL VSS}] + 1.0}]

# Miller capacitors beside the output stage, the same cell on both sides
lassign $size(XOTA.XCC1) type cc_w cc_l
set cc_y [expr {[lindex $row_box(out_n) 1] + 2.0}]
# clear of every row beside them
set cc_top [expr {$cc_y + $cc_l + 0.4}]
set xl 0
set xr 0
foreach name [array names row_box] {
    lassign $row_box($name) a b c d
    if {$b < $cc_top + 3.0 && $d > $cc_y - 3.0} {
        set xl [expr {min($xl, $a)}]
        set xr [expr {max($xr, $c)}]
    }
}
set cc_left [expr {$xl - 6.0 - ($cc_w + 1.86)}]
set cc_right [expr {$xr + 6.0}]
cap_unit XOTA_XCC1 $cc_w $cc_l $cc_left $cc_y
select cell XOTA_XCC1
sideways
select clear
cap_unit XOTA_XCC2 $cc_w $cc_l $cc_right $cc_y

# switch row: P half on the left, N half mirrored on the right, G-node
# switches innermost
set sw_left [concat \
    {{b XSW.XSINPP} {u XSW.XSXPP} {u XSW.XSFPP}} [units XSW.XSFOPP] \
    [units XSW.XSLPP] {{u XSW.XSKPP} {u XSW.XSLVPP} {u XCMFB.XS1P} {u XCMFB.XS2P}} \
    {{u XCMFB.XS5P} {u XCMFB.XS6P} {g 2.5}} \
    {{b XSW.XSINPN} {u XSW.XSXPN} {u XSW.XSFPN}} [units XSW.XSFOPN] \
    [units XSW.XSLPN] {{u XSW.XSKPN} {u XSW.XSLVPN} {u XCMFB.XS1N} {u XCMFB.XS2N}} \
    {{u XCMFB.XS5N} {u XCMFB.XS6N} {g 2.5}} \
    {{b XSW.XSGPP} {g 2.5} {b XSW.XSGPN}}]
set sw_right [mirror $sw_left]
set sw_half [row_width $sw_left]
set sw_inner 8.0
# Channel tracks from the switches up. A pair that stays in its own half
# shares one track, so its two nets are exact mirror images. The paired
# nets that cross the axis read the same from either end with P and N
# swapped, so every X and G track has the mirror images of its partner's
# neighbours. INP and INN lie between the supplies, which run the full
# width, and below every line that drops from the array.
# Each X track runs beside the other side's F track on purpose. The 8 fF
# that this adds a side is positive feedback at X. It balances the sample
# charge that INP's wiring to X sends into VCM while P1 still resets X, and
# the X-F wiring beyond the units' own plates, which together would hold
# the gain about 0.7% low.
set channel_nets {VCM VGCM VB CMC VDD INP|INN VSS RPC|RNC RPO|RNO OUTN LP KP
    SFN XP GP GN XN SFP KN LN OUTP}
set mirror_strips 1
lassign [place_row sw up $phases $channel_nets [list \
    [expr {-$sw_inner - $sw_half}] $sw_left $sw_inner $sw_right] -1 1 0] sw_xl sw_xr
set mirror_strips 0

# --------------------------------------------------------------------------
# capacitor array above the channel

set arr_y [expr {$y + 1.0}]
set w $cap_w
for {set c 0} {$c < 9} {incr c} {
    set mirrored [cap_mirrored $c]
    for {set r 0} {$r < 6} {incr r} {
        set x0 [lindex $col_x $c]
        set y0 [expr {$arr_y + $r * $cap_pitch_y}]
        set yc [expr {$y0 + ($w + 0.4) / 2.0}]
        if {$c >= 1 && $c <= 7 && $r >= 1 && $r <= 4} {
            set kind [lindex $cap_columns [expr {$c - 1}] [expr {$r - 1}]]
            set inst [gen_name $cap_key($kind)]
            cap_unit $inst $w $w $x0 $y0
            lassign $cap_nets($kind) tnet bnet
            set tgap [expr {$mirrored ? $c + 1 : $c}]
            set bgap [expr {$mirrored ? $c : $c + 1}]
            set tx [gap_line_x $tgap [lsearch -exact [lindex $cap_gaps $tgap] $tnet]]
            set bx [gap_line_x $bgap [lsearch -exact [lindex $cap_gaps $bgap] $bnet]]
            set ty [expr {$yc - 3.0}]
            set by [expr {$yc + 3.0}]
            if {$mirrored} {
                select cell $inst
                sideways
                select clear
                hline metal4 $ty [expr {$x0 + $w + 0.9}] [expr {$tx + 0.2}] 0.5
                hline metal4 $by [expr {$bx - 0.2}] [expr {$x0 + 0.35}] 0.5
            } else {
                hline metal4 $ty [expr {$tx - 0.2}] [expr {$x0 + 1.0}] 0.5
                hline metal4 $by [expr {$x0 + $w + 1.5}] [expr {$bx + 0.2}] 0.5
            }
            via3 $tx $ty
            spine_point gap$tgap.$tnet $ty
            via3 $bx $by
            spine_point gap$bgap.$bnet $by
        } else {
            # dummy: both plates tied, and tied to the next dummy
            set inst [gen_name cap_dummy]
            cap_unit $inst $w $w $x0 $y0
            if {$mirrored} {
                select cell $inst
                sideways
                select clear
                rect metal4 [expr {$x0 + 0.3}] [expr {$yc - 1.0}] [expr {$x0 + 2.4}] [expr {$yc + 1.0}]
            } else {
                rect metal4 [expr {$x0 + $w - 0.5}] [expr {$yc - 1.0}] \
                    [expr {$x0 + $w + 1.6}] [expr {$yc + 1.0}]
            }
            if {($r == 0 || $r == 5) && $c > 0} {
                rect metal4 [expr {[lindex $col_x [expr {$c - 1}]] + $w + 1.0}] [expr {$yc - 1.0}] \
                    [expr {$x0 + 0.9}] [expr {$yc + 1.0}]
            }
            if {($c == 0 || $c == 8) && $r > 0} {
                rect metal4 [expr {$x0 + 2.0}] [expr {$yc - $cap_pitch_y}] \
                    [expr {$x0 + 4.0}] [expr {$yc}]
            }
        }
    }
}
set arr_top [expr {$arr_y + 6 * $cap_pitch_y}]

# gap lines drop onto the channel
for {set c 1} {$c <= 8} {incr c} {
    set k 0
    foreach net [lindex $cap_gaps $c] {
        set name gap$c.$net
        set pts [expr {[info exists spine_pts($name)] ? $spine_pts($name) : {}}]
        spine $name $net [gap_line_x $c $k]
        set spine_pts($name) $pts
        spine_tap $name sw_hi
        if {$net eq "VSS"} { spine_point $name [expr {$arr_y + 5 * $cap_pitch_y}] }
        incr k
    }
}

# --------------------------------------------------------------------------
# spines through the OTA block

set ota_zones {bias_n_lo bias_n_hi bias_p_lo bias_p_hi top_p_lo top_p_hi
    pair_lo pair_mid pair_hi sink_n_lo sink_n_hi casc_n_lo casc_n_hi
    out_n_lo out_n_hi out_p_lo out_p_hi}

# Nets that come down from the channel between the two switch halves. The
# G lines run innermost, with a VSS shield between each and the outputs,
# and CMC and VB stay outside the outputs.
array set spine_x {GP -1 GN 1 OUTP -3 OUTN 3 CMC -5 VB 5}
set spine_x(ZP) [expr {$cc_left - 0.8}]
set spine_x(ZN) [expr {$cc_right + $cc_w + 1.86 + 0.8}]
set corridor {CMC VB GP GN OUTP OUTN}

foreach net [array names spine_x] {
    spine $net $net $spine_x($net)
    set zones $ota_zones
    if {$net in $corridor} { lappend zones sw_hi }
    foreach zname $zones {
        if {[info exists track_pts($zname,$net)]} { spine_tap $net $zname }
    }
}

# G shields, from the sinks' VSS track to the top of the channel
foreach {name x} {VSS< -2 VSS> 2} {
    spine $name VSS $x
    spine_tap $name sink_n_lo
    spine_tap $name sw_hi
    spine_point $name [track_y sw_hi OUTP]
}

# Miller capacitors: top plate to O1, bottom plate's bar to the resistor
set cc_yc [expr {$cc_y + ($cc_l + 0.4) / 2.0}]
set sy [expr {$cc_yc - 4.0}]
hline metal4 $sy [expr {$cc_left + 2.86}] [expr {$spine_x(O1N) + 0.2}] 0.5
via3 $spine_x(O1N) $sy
spine_point O1N $sy
hline metal4 $sy [expr {$spine_x(O1P) - 0.2}] [expr {$cc_right + 1.0}] 0.5
via3 $spine_x(O1P) $sy
spine_point O1P $sy
# XCC1 is mirrored, so its bar faces away from the OTA as XCC2's does
set sy [expr {$cc_yc + 4.0}]
hline metal4 $sy [expr {$spine_x(ZP) - 0.2}] [expr {$cc_left + 0.35}] 0.5
hline metal4 $sy [expr {$cc_right + $cc_w + 1.5}] [expr {$spine_x(ZN) + 0.2}] 0.5
foreach net {ZP ZN} {
    via3 $spine_x($net) $sy
    spine_point $net $sy
}

# --------------------------------------------------------------------------
# supplies and phases at the edges

set xs [list [lindex $col_x 0] $sw_xl $cc_left]
foreach name [array names row_box] { lappend xs [lindex $row_box($name) 0] }
set edge_l [expr {[tcl::mathfunc::min {*}$xs] - 14.0}]
set xs [list [expr {[lindex $col_x 8] + $cap_w + 1.86}] $sw_xr [expr {$cc_right + $cc_w + 1.86}]]
foreach name [array names row_box] { lappend xs [lindex $row_box($name) 2] }
set edge_r [expr {[tcl::mathfunc::max {*}$xs] + 14.0}]

# both supplies cross the whole channel, beside INP and INN
foreach net {VSS VDD} {
    track_point sw_hi $net [expr {$edge_l + 3.0}]
    track_point sw_hi $net [expr {$edge_r - 3.0}]
}

# supply rails: VSS on the left edge, VDD on the right, full height
spine VSS VSS [expr {$edge_l + 1.0}]
spine VDD VDD [expr {$edge_r - 1.0}]
foreach item [array names track_pts] {
    lassign [split $item ,] zname key
    if {$key eq "VSS"} { spine_tap VSS $zname }
    if {$key eq "VDD"} { spine_tap VDD $zname }
}

# dummy ring of the array to VSS
set yc [expr {$arr_y + ($cap_w + 0.4) / 2.0}]
hline metal4 $yc [expr {$edge_l + 0.8}] [expr {[lindex $col_x 0] + 1.0}] 0.6
via3 [expr {$edge_l + 1.0}] $yc
spine_point VSS $yc
spine_point VSS 0.3
spine_point VSS [expr {$arr_top + 0.5}]
spine_point VDD 0.3
spine_point VDD [expr {$arr_top + 0.5}]

# phase spines down both sides to the join zone
set k 0
foreach net $phases {
    spine $net< $net [expr {$edge_l + 4.0 + $k}]
    spine $net> $net [expr {$edge_r - 4.0 - $k}]
    spine_tap $net< sw_lo $net<
    spine_tap $net> sw_lo $net>
    spine_tap $net< join $net
    spine_tap $net> join $net
    incr k
}

# --------------------------------------------------------------------------
# ports

foreach net {INP VCM} {
    set ty [track_y sw_hi $net]
    track_point sw_hi $net [expr {$edge_l + 3.0}]
    port_label $net metal2 [expr {$edge_l + 3.0}] $ty
}
foreach net {INN VGCM} {
    set ty [track_y sw_hi $net]
    track_point sw_hi $net [expr {$edge_r - 3.0}]
    port_label $net metal2 [expr {$edge_r - 3.0}] $ty
}
set k 0
foreach net $phases {
    port_label $net metal2 [expr {$edge_l + 4.0 + $k}] [track_y join $net]
    incr k
}
foreach net {EN IBOTA IBCMFB OUTP OUTN} {
    spine_point $net 0.3
    port_label $net metal3 $spine_x($net) 0.5
}

# --------------------------------------------------------------------------
# paint and write

paint_tracks
paint_spines
foreach net {VSS VDD} {
    set ys [lsort -real $spine_pts($net)]
    vline metal3 $spine_at($net) [lindex $ys 0] [lindex $ys end] 2.0
}
port_label VSS metal3 $spine_at(VSS) 1.0
port_label VDD metal3 $spine_at(VDD) 1.0

gds write $outdir/vesal_core.gds

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "vesal_core: %.2f x %.2f um" [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]
quit -noprompt
