# ============================================================================
# integrator1.tcl  First integrator drawn from the kit's device generators
# ============================================================================
# Every net runs on a vertical Metal4 rail in one spine at the left edge.
# Blocks are stacked upwards and reach the spine on their own horizontal
# Metal3 tracks, so two blocks never share a height.

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

# CMFB sense network; a capacitor of side S is drawn as n x n units of S/n
set rsense_w      0.5
set rsense_len    700.0
set rsense_segs   10
set rx_len        110.6
set csense_side   26.0
set csense_n      1
set cx_side       65.0
set cx_n          3

# input, DAC and dither resistors, Miller network, trim unit
set rin_len       386.7
set rin_us        4
set rx_segs       80
set rx_seg        48.915
set rz_len        24.0
set cc_unit       25.0
set cc_n          4
set trim_unit     21.92

# routing grid
set track_pitch   1.6
set rail_pitch    2.0
set spine_rails   50
set spine_x0      1.0
set block_x0      [expr {$spine_x0 + $spine_rails * $rail_pitch + 4.0}]

# ----------------------------------------------------------------------------
# Net order
# ----------------------------------------------------------------------------
# Rails and every band of tracks are mirrored about the middle: the P nets of
# each pair first, outermost first, then the nets without a partner, from vdd
# to vss, then the N partners in reverse order. Every net of one side then
# has the mirror image of the other side's neighbours. A resistor's link
# nets sit next to their own side's summing node.

set outer {inp dacp dthp otap c1p o1p cz_p outp x0p x1p x2p x3p x4p sump}
set middle {vdd ibias_ota ibias_cmfb tail etail nref cmo cmi cms
    trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 vcm vcmt vss}
set mirrored [concat $outer $middle [lmap net [lreverse $outer] {string replace $net end end n}]]

proc rank {net} {
    set k [lsearch -exact $::mirrored $net]
    if {$k >= 0} { return $k }
    set inner [expr {[llength $::outer] - 0.5}]
    if {[regexp {^l_.*p_[0-9]+$} $net]} { return $inner }
    if {[regexp {^l_.*n_[0-9]+$} $net]} { return [expr {[llength $::mirrored] - 1 - $inner}] }
    error "net $net has no rank"
}

proc byrank {a b} {
    set ra [rank $a]
    set rb [rank $b]
    return [expr {$ra < $rb ? -1 : $ra > $rb}]
}

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

drc off
load integrator1 -silent
units microns
snap internal

set tracks {}
set vias   {}
set rails  {}

proc q {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [q $x1] [q $y1] [q $x2] [q $y2]
    paint $layer
}

# Cuts are painted after all metal, so that no later wire covers them.
proc via {type x y size} {
    lappend ::vias [list $type $x $y $size]
}

proc tap {net y x} {
    dict lappend ::tracks [list $net [q $y]] $x
}

proc band {nets base} {
    set out {}
    set k 0
    foreach net [lsort -command byrank $nets] {
        dict set out $net [q [expr {$base + 0.4 + $::track_pitch * $k}]]
        incr k
    }
    return $out
}

proc unique {items} {
    set out {}
    foreach item $items {
        if {$item ni $out} { lappend out $item }
    }
    return $out
}

proc place {inst gen x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$gen $inst {*}$args
    select cell $inst
    move to [q $x] [q $y]
    select cell $inst
    set bbox [box values]
    select clear
    return $bbox
}

# ----------------------------------------------------------------------------
# Transistor row
# ----------------------------------------------------------------------------
# Each device: {name generator w l nf drain gate source body}, w per finger.
# Sources, drains and bodies drop on Metal2 to a band below the row, gates
# rise to a band above it.

proc mosrow {y devices} {
    set lower {}
    set upper {}
    foreach dev $devices {
        lassign $dev name gen w l nf d g s b
        lappend lower $d $s $b
        lappend upper $g
    }
    set lower [unique $lower]
    set upper [unique $upper]
    set below [band $lower $y]
    set ydev [expr {$y + $::track_pitch * [llength $lower] + 0.6}]

    set x $::block_x0
    set top $ydev
    set placed {}
    foreach dev $devices {
        lassign $dev name gen w l nf d g s b
        # Short gates need the generator's joined gate contacts to keep Metal1
        # apart, but on long gates that bar comes too close to the drains.
        # Under 1 um of width its gate via crowds the drains, so those gates
        # are brought up on Metal1 and the ring is pushed away to make room.
        set joined [expr {$l < 0.3}]
        set narrow [expr {$w < 1.0}]
        set bbox [place $name $gen $x $ydev w $w l $l nf $nf guard 1 topc 1 botc 0 \
            conn_gates $joined viagate [expr {$narrow ? 0 : 100}] \
            set_y_to_guard [expr {$narrow ? 1.0 : 0.6}]]
        lappend placed [list $dev $bbox]
        lassign $bbox x1 y1 x2 y2
        set x [expr {$x2 + 1.0}]
        if {$y2 > $top} { set top $y2 }
    }
    set above [band $upper [expr {$top + 0.6}]]

    foreach item $placed {
        lassign $item dev bbox
        lassign $dev name gen w l nf d g s b
        lassign $bbox x1 y1 x2 y2
        set ox [expr {($x1 + $x2) / 2.0}]
        set oy [expr {($y1 + $y2) / 2.0}]
        set pitch [expr {$l + 0.38}]
        set bottom [expr {$oy - $w / 2.0 - 0.095}]
        set crest  [expr {$oy + $w / 2.0 - 0.095}]

        # source and drain stripes
        for {set k 0} {$k <= $nf} {incr k} {
            set xs [expr {$ox + ($k - $nf / 2.0) * $pitch}]
            set net [expr {$k % 2 ? $s : $d}]
            set yt [dict get $below $net]
            rect metal2 [expr {$xs - 0.13}] [expr {$yt - 0.2}] [expr {$xs + 0.13}] [expr {$bottom + 0.3}]
            via via2 $xs $yt 0.26
            tap $net $yt $xs
        }

        # gate fingers
        set yt [dict get $above $g]
        for {set k 0} {$k < $nf} {incr k} {
            set xg [expr {$ox + ($k + 0.5 - $nf / 2.0) * $pitch}]
            set rise [expr {$crest + 0.15}]
            if {$w < 1.0} {
                rect metal1 [expr {$xg - 0.13}] [expr {$crest + 0.2}] [expr {$xg + 0.13}] [expr {$crest + 0.8}]
                via via1 $xg [expr {$crest + 0.6}] 0.2
                set rise [expr {$crest + 0.45}]
            }
            rect metal2 [expr {$xg - 0.13}] $rise [expr {$xg + 0.13}] [expr {$yt + 0.2}]
            via via2 $xg $yt 0.26
            tap $g $yt $xg
        }

        # guard ring, from its lower left corner
        set rx [expr {$x1 + 0.46}]
        set ry [expr {$y1 + 0.46}]
        set yt [dict get $below $b]
        rect metal1 [expr {$rx - 0.3}] [expr {$ry - 0.3}] [expr {$rx + 0.1}] [expr {$ry + 0.1}]
        via via1 [expr {$rx - 0.1}] [expr {$ry - 0.1}] 0.2
        rect metal2 [expr {$rx - 0.23}] [expr {$yt - 0.2}] [expr {$rx + 0.03}] [expr {$ry + 0.05}]
        via via2 [expr {$rx - 0.1}] $yt 0.26
        tap $b $yt [expr {$rx - 0.1}]
    }
    return [expr {$top + 0.6 + $::track_pitch * [llength $upper] + 1.0}]
}

# ----------------------------------------------------------------------------
# Resistor row
# ----------------------------------------------------------------------------
# Each chain: {name generator w segment count end1 end2}. Its segments stand
# side by side, joined alternately at the foot and the head, so that both
# ends are heads when the count is even; the heads rise to a band above.

proc resrow {y chains} {
    set nets {}
    foreach chain $chains {
        lappend nets [lindex $chain 5] [lindex $chain 6]
    }
    set x $::block_x0
    set top $y
    set heads {}
    foreach chain $chains {
        lassign $chain name gen w len count end1 end2
        set centres {}
        for {set k 0} {$k < $count} {incr k} {
            set bbox [place ${name}_$k $gen $x $y w $w l $len bar 0 guard 0]
            lassign $bbox x1 y1 x2 y2
            lappend centres [expr {($x1 + $x2) / 2.0}]
            set x [expr {$x2 + 1.2}]
            if {$y2 > $top} { set top $y2 }
        }
        set foot [expr {$y1 + 0.19}]
        set head [expr {$y2 - 0.19}]
        for {set k 0} {$k < $count - 1} {incr k} {
            set yj [expr {$k % 2 ? $head : $foot}]
            rect metal2 [expr {[lindex $centres $k] - 0.2}] [expr {$yj - 0.15}] \
                [expr {[lindex $centres $k+1] + 0.2}] [expr {$yj + 0.15}]
        }
        lappend heads [list $end1 [lindex $centres 0] $head]
        lappend heads [list $end2 [lindex $centres end] $head]
        set x [expr {$x + 0.6}]
    }
    set above [band [unique $nets] [expr {$top + 0.6}]]
    foreach item $heads {
        lassign $item net xh yh
        set yt [dict get $above $net]
        rect metal2 [expr {$xh - 0.2}] [expr {$yh - 0.15}] [expr {$xh + 0.2}] [expr {$yt + 0.2}]
        via via2 $xh $yt 0.26
        tap $net $yt $xh
    }
    return [expr {$top + 0.6 + $::track_pitch * [llength [unique $nets]] + 1.0}]
}

# ----------------------------------------------------------------------------
# MIM tile array
# ----------------------------------------------------------------------------
# grid maps "row col" to {top bottom}. Each tile brings its top plate out on
# a TopMetal1 tab to a Metal5 island at its right, and its bottom plate on a
# Metal5 tab below; both drop on Metal4 to a band under the row's plates.

proc tiles {name y unit cols rows grid} {
    set plate [expr {$unit + 1.2}]
    set pitch [expr {$plate + 4.88}]
    for {set r 0} {$r < $rows} {incr r} {
        set ry [expr {$y + 2.0 + $r * $pitch}]
        set nets {}
        for {set c 0} {$c < $cols} {incr c} {
            if {[dict exists $grid "$r $c"]} { lappend nets {*}[dict get $grid "$r $c"] }
        }
        set below [band [unique $nets] [expr {$ry + 1.6}]]
        set low  [expr {$ry + 1.8}]
        set high [expr {$ry + 1.6 + $::track_pitch * [llength [unique $nets]] + 0.2}]
        for {set c 0} {$c < $cols} {incr c} {
            if {![dict exists $grid "$r $c"]} continue
            lassign [dict get $grid "$r $c"] top bottom
            set x [expr {$::block_x0 + $c * $pitch}]
            place ${name}_${r}_$c cap_cmim $x $ry w $unit l $unit

            # top plate
            set ix [expr {$x + $plate + 1.88}]
            set iy [expr {$ry + $plate / 2.0}]
            rect metal6 [expr {$x + $plate - 0.8}] [expr {$iy - 1.0}] [expr {$ix + 1.0}] [expr {$iy + 1.0}]
            rect metal5 [expr {$ix - 1.0}] [expr {$iy - 1.0}] [expr {$ix + 1.0}] [expr {$iy + 1.0}]
            via via5 $ix $iy 0.62
            via via4 $ix $iy 0.26
            set yt [dict get $below $top]
            rect metal4 [expr {$ix - 0.2}] [expr {min($low, $iy - 0.3)}] [expr {$ix + 0.2}] [expr {max($high, $iy + 0.3)}]
            via via3 $ix $yt 0.26
            tap $top $yt $ix

            # bottom plate
            set bx [expr {$x + 3.0}]
            rect metal5 [expr {$bx - 1.0}] [expr {$ry - 2.0}] [expr {$bx + 1.0}] [expr {$ry + 0.1}]
            via via4 $bx [expr {$ry - 1.0}] 0.26
            set yt [dict get $below $bottom]
            rect metal4 [expr {$bx - 0.2}] [expr {$ry - 1.3}] [expr {$bx + 0.2}] $high
            via via3 $bx $yt 0.26
            tap $bottom $yt $bx

            # A sheet on vss between the band and the plate keeps the tracks,
            # which pass under every plate of the row, off the bottom plates.
            if {[dict exists $below vss]} {
                set sx [expr {$x + $plate / 2.0}]
                rect metal4 [expr {$bx + 0.9}] $low [expr {$x + $plate - 0.4}] $high
                via via3 $sx [dict get $below vss] 0.26
                tap vss [dict get $below vss] $sx
            }
        }
    }
    return [expr {$y + 2.0 + $rows * $pitch}]
}

# ----------------------------------------------------------------------------
# Trim banks
# ----------------------------------------------------------------------------
# Both banks share one 12 x 12 array inside a ring of dummies. Units are
# dealt out in point-symmetric pairs, innermost first, to whichever group is
# furthest behind its share, so that every group keeps its centroid at the
# middle and spreads from the centre to the edge.

set side 12
set pairs {}
for {set r 0} {$r < $side} {incr r} {
    for {set c 0} {$c < $side} {incr c} {
        if {$r * $side + $c < ($side - 1 - $r) * $side + ($side - 1 - $c)} {
            set dr [expr {$r - ($side - 1) / 2.0}]
            set dc [expr {$c - ($side - 1) / 2.0}]
            lappend pairs [list [expr {$dr * $dr + $dc * $dc + 0.001 * atan2($dr, $dc)}] $r $c]
        }
    }
}
set pairs [lsort -real -index 0 $pairs]

set groups {}
foreach bank {p n} {
    set vg [expr {$bank eq "p" ? "sump" : "sumn"}]
    foreach {bit count} {1 1 2 2 3 4 4 8 f 18} {
        set net [expr {$bit eq "f" ? $vg : "x$bit$bank"}]
        lappend groups [list $net out$bank $count]
    }
}
set dealt [lrepeat [llength $groups] 0]
set spare 5
set slots [expr {[llength $pairs] - 1 - $spare}]

set trim {}
for {set r 0} {$r < $side + 2} {incr r} {
    for {set c 0} {$c < $side + 2} {incr c} {
        dict set trim "$r $c" {vss vss}
    }
}
proc unit {r c nets} {
    global trim side
    dict set trim "[expr {$r + 1}] [expr {$c + 1}]" $nets
    dict set trim "[expr {$side - $r}] [expr {$side - $c}]" $nets
}
lassign [lindex $pairs 0] _ r c
dict set trim "[expr {$r + 1}] [expr {$c + 1}]" {x0p outp}
dict set trim "[expr {$side - $r}] [expr {$side - $c}]" {x0n outn}
for {set i 1} {$i <= $slots} {incr i} {
    set best -1
    set lead -1e9
    for {set k 0} {$k < [llength $groups]} {incr k} {
        set count [lindex $groups $k 2]
        set behind [expr {$count * double($i) / $slots - [lindex $dealt $k]}]
        if {[lindex $dealt $k] < $count && $behind > $lead + 1e-9} {
            set best $k
            set lead $behind
        }
    }
    lassign [lindex $pairs $i] _ r c
    unit $r $c [lrange [lindex $groups $best] 0 1]
    lset dealt $best [expr {[lindex $dealt $best] + 1}]
}

set y 0.0
set y [tiles trim $y $trim_unit [expr {$side + 2}] [expr {$side + 2}] $trim]

# switches: a transmission gate of two NMOS and four PMOS fingers per unit,
# with the summing node on the inner stripes, and one long off gate per bit
set nswitch {}
set pswitch {}
foreach bank {p n} {
    set vg [expr {$bank eq "p" ? "sump" : "sumn"}]
    for {set bit 0} {$bit < 5} {incr bit} {
        set units [expr {1 << $bit}]
        lappend nswitch [list mnon$bit$bank sg13_lv_nmos 11 0.13 [expr {2 * $units}] x$bit$bank trim$bit $vg vss]
        lappend nswitch [list mnoff$bit$bank sg13_lv_nmos 0.5 1 1 x$bit$bank trimb$bit vcmt vss]
        lappend pswitch [list mpon$bit$bank sg13_lv_pmos 11 0.13 [expr {4 * $units}] x$bit$bank trimb$bit $vg vdd]
        lappend pswitch [list mpoff$bit$bank sg13_lv_pmos 0.5 1 1 x$bit$bank trim$bit vcmt vdd]
    }
}
set y [mosrow $y $nswitch]
set y [mosrow $y $pswitch]

# ----------------------------------------------------------------------------
# Input, DAC and dither resistors
# ----------------------------------------------------------------------------
# Each input and DAC resistor is four U-shaped pairs, interleaved ABCD DCBA
# ABCD DCBA with a dummy pair at each end; the links between its pairs run on
# local tracks. The dither resistors stand outside the dummies, one at each
# end. Their segment length holds R1x/R1dac at 20.00 with the contact heads
# of both drawn chains counted.

set names {r1inp r1dacp r1inn r1dacn}
set ends  {{inp sump} {dacp sump} {inn sumn} {dacn sumn}}
set seg   [q [expr {$rin_len / (2 * $rin_us)}]]
set order {}
for {set u 0} {$u < $rin_us} {incr u} {
    lappend order {*}[expr {$u % 2 ? "3 2 1 0" : "0 1 2 3"}]
}
set chains [list [list r1xp rppd 0.5 $rx_seg $rx_segs dthp sump] [list rdum0 rppd 1 $seg 2 vss vss]]
set used {0 0 0 0}
foreach k $order {
    set u [lindex $used $k]
    set name [lindex $names $k]
    set a [expr {$u == 0 ? [lindex $ends $k 0] : "l_${name}_$u"}]
    set b [expr {$u == $rin_us - 1 ? [lindex $ends $k 1] : "l_${name}_[expr {$u + 1}]"}]
    lappend chains [list ${name}_u$u rppd 1 $seg 2 $a $b]
    lset used $k [expr {$u + 1}]
}
lappend chains [list rdum1 rppd 1 $seg 2 vss vss] [list r1xn rppd 0.5 $rx_seg $rx_segs dthn sumn]
set y [resrow $y $chains]

# ----------------------------------------------------------------------------
# OTA transistors
# ----------------------------------------------------------------------------

# input pair, ABBA with dummies
set y [mosrow $y {
    {mdum0 sg13_lv_nmos 20 2.5  2 vss  vss  vss  vss}
    {m1pa  sg13_lv_nmos 20 2.5 10 c1p  otap tail vss}
    {m1na  sg13_lv_nmos 20 2.5 10 c1n  otan tail vss}
    {m1nb  sg13_lv_nmos 20 2.5 10 c1n  otan tail vss}
    {m1pb  sg13_lv_nmos 20 2.5 10 c1p  otap tail vss}
    {mdum1 sg13_lv_nmos 20 2.5  2 vss  vss  vss  vss}
}]

set y [mosrow $y {
    {m2p sg13_lv_nmos 10 0.5 2 o1p       ibias_cmfb c1p   vss}
    {m2n sg13_lv_nmos 10 0.5 2 o1n       ibias_cmfb c1n   vss}
    {mt  sg13_lv_nmos  2 4   6 tail      ibias_ota  vss   vss}
    {m7p sg13_lv_nmos  2 4   3 outp      ibias_ota  vss   vss}
    {m7n sg13_lv_nmos  2 4   3 outn      ibias_ota  vss   vss}
    {mb1 sg13_lv_nmos  2 4   2 ibias_ota ibias_ota  vss   vss}
    {me1 sg13_lv_nmos  8 2   4 cmo       cms        etail vss}
    {me2 sg13_lv_nmos  8 2   4 nref      vcm        etail vss}
    {met sg13_lv_nmos  2 4   1 etail     ibias_ota  vss   vss}
}]

set y [mosrow $y {
    {m3p sg13_lv_pmos   4 8   8 o1p        cmi        vdd  vdd}
    {m3n sg13_lv_pmos   4 8   8 o1n        cmi        vdd  vdd}
    {m6p sg13_lv_pmos  10 0.5 8 outp       o1n        vdd  vdd}
    {m6n sg13_lv_pmos  10 0.5 8 outn       o1p        vdd  vdd}
    {mc1 sg13_lv_pmos   4 8   2 cmo        cmo        vdd  vdd}
    {mc2 sg13_lv_pmos   4 8   2 nref       nref       vdd  vdd}
    {mr  sg13_lv_nmos 3.5 2   1 ibias_cmfb ibias_cmfb tail vss}
}]

# ----------------------------------------------------------------------------
# Nulling and sense resistors
# ----------------------------------------------------------------------------

set zseg [q [expr {$rz_len / 2.0}]]
set sseg [q [expr {$rsense_len / $rsense_segs}]]
set y [resrow $y [list \
    [list rzp rppd 1 $zseg 2 o1n cz_p] \
    [list rzn rppd 1 $zseg 2 o1p cz_n] \
    [list rsp rhigh $rsense_w $sseg $rsense_segs outp cms] \
    [list rsn rhigh $rsense_w $sseg $rsense_segs outn cms] \
    [list rx rhigh $rsense_w [q [expr {$rx_len / 2.0}]] 2 cms vcm]]]

# ----------------------------------------------------------------------------
# OTA capacitors
# ----------------------------------------------------------------------------

set grid {}
for {set r 0} {$r < $cc_n} {incr r} {
    for {set c 0} {$c < $cc_n} {incr c} {
        dict set grid "$r $c" {cz_p outp}
        dict set grid "$r [expr {$c + $cc_n}]" {cz_n outn}
    }
}
set y [tiles cc $y $cc_unit [expr {2 * $cc_n}] $cc_n $grid]

set grid {}
for {set r 0} {$r < $csense_n} {incr r} {
    for {set c 0} {$c < $csense_n} {incr c} {
        dict set grid "$r $c" {outp cms}
        dict set grid "$r [expr {$c + $csense_n}]" {outn cms}
    }
}
set y [tiles cs $y [q [expr {$csense_side / $csense_n}]] [expr {2 * $csense_n}] $csense_n $grid]

set grid {}
for {set r 0} {$r < $cx_n} {incr r} {
    for {set c 0} {$c < $cx_n} {incr c} {
        dict set grid "$r $c" {cms vss}
    }
}
set y [tiles cx $y [q [expr {$cx_side / $cx_n}]] $cx_n $cx_n $grid]

# ----------------------------------------------------------------------------
# Tracks, spine and ports
# ----------------------------------------------------------------------------

set ports {inp inn dacp dacn dthp dthn outp outn sump sumn otap otan cmo cmi
    trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4
    vcm vcmt ibias_ota ibias_cmfb vdd vss}

set nets {}
foreach key [dict keys $tracks] {
    set net [lindex $key 0]
    if {![string match l_* $net] && $net ni $nets} { lappend nets $net }
}
set pside {}
set centre {}
foreach net $outer {
    set partner [string replace $net end end n]
    if {$net in $nets && $partner in $nets} { lappend pside $net }
}
foreach net $middle {
    if {$net in $nets} { lappend centre $net }
}
set spine [concat $pside $centre [lmap net [lreverse $pside] {string replace $net end end n}]]
foreach net $nets {
    if {$net ni $spine} { error "net $net has no place in the spine" }
}
set index 0
foreach net $spine {
    dict set rails $net [list [expr {$spine_x0 + $rail_pitch * $index}] 1e9 -1e9]
    incr index
}

foreach key [lsort [dict keys $tracks]] {
    lassign $key net yt
    set xs [lsort -real [dict get $tracks $key]]
    set left [lindex $xs 0]
    if {![string match l_* $net]} {
        lassign [dict get $rails $net] xr low high
        dict set rails $net [list $xr [expr {min($low, $yt)}] [expr {max($high, $yt)}]]
        via via3 $xr $yt 0.26
        set left $xr
    }
    rect metal3 [expr {$left - 0.2}] [expr {$yt - 0.2}] [expr {[lindex $xs end] + 0.2}] [expr {$yt + 0.2}]
}
if {[dict size $rails] > $spine_rails} {
    error "the spine holds $spine_rails rails, [dict size $rails] are needed"
}
dict for {net rail} $rails {
    lassign $rail xr low high
    rect metal4 [expr {$xr - 0.2}] [expr {$low - 0.2}] [expr {$xr + 0.2}] [expr {$high + 0.2}]
}

# A cut centred off the 5 nm grid rounds to one grid step under size, and
# Magic then writes no cut at all, so the centre is snapped first.
foreach cut $vias {
    lassign $cut type x yc size
    set x [q $x]
    set yc [q $yc]
    set half [expr {$size / 2.0}]
    rect $type [expr {$x - $half}] [expr {$yc - $half}] [expr {$x + $half}] [expr {$yc + $half}]
}

foreach net $ports {
    lassign [dict get $rails $net] xr low high
    set yl [q [expr {($low + $high) / 2.0}]]
    box values [q [expr {$xr - 0.2}]] $yl [q [expr {$xr + 0.2}]] [q [expr {$yl + 0.4}]]
    label $net c metal4
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
puts "integrator1: [box values] um, [dict size $rails] rails"
gds write integrator1.gds
quit -noprompt
