# ----------------------------------------------------------------------------
# input_pairs.tcl  drawn input stage from the kit's device generators
# ----------------------------------------------------------------------------
# Run from the project root in Magic's batch mode (see the Makefile).

load input_pairs

# ============================================================================
# Units and their geometry
# ============================================================================
# Every unit is a two-finger device (drain, source, drain) in its own guard
# ring, generated with its poly contacts on one side only so that the three
# strips can leave on metal1 through the other side. The offsets below are
# those of the generator's strips and poly contacts for that shape.

set spec(npair) {sky130_fd_pr__nfet_01v8_lvt 5  0.5  n}
set spec(ppair) {sky130_fd_pr__pfet_01v8_lvt 5  0.35 p}
set spec(ntail) {sky130_fd_pr__nfet_01v8     10 4    n}
set spec(ptail) {sky130_fd_pr__pfet_01v8_lvt 10 4    p}

array set shift  {n 0.155 p 0.18}
array set polyc  {n 0.275 p 0.32}
array set ringy  {n 0.715 p 0.74}
array set margin {n 0.125 p 0.18}

proc snap5 {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x0 y0 x1 y1} {
    box [snap5 [expr {min($x0, $x1)}]]um [snap5 [expr {min($y0, $y1)}]]um \
        [snap5 [expr {max($x0, $x1)}]]um [snap5 [expr {max($y0, $y1)}]]um
    paint $layer
}

proc contact {kind x y size} {
    set half [expr {$size / 2.0}]
    box [snap5 [expr {$x - $half}]]um [snap5 [expr {$y - $half}]]um \
        [snap5 [expr {$x + $half}]]um [snap5 [expr {$y + $half}]]um
    sky130::${kind}_draw
}

foreach dev [array names spec] {
    lassign $spec($dev) model width length polarity
    box 0 0 0 0
    magic::gencell sky130::$model proto w $width l $length nf 2 guard 1 botc 0
    set cell($dev) [instance list celldef proto]
    select cell proto
    delete
    set pitch      [expr {$length + 0.29}]
    set ring       [expr {$width / 2.0 + $ringy($polarity)}]
    set bottom     [expr {-$width / 2.0 - $shift($polarity)}]
    set top        [expr {$width / 2.0 - $shift($polarity)}]
    set gate       [expr {$top + $polyc($polarity)}]
    set step       [expr {2 * ($pitch + 0.655) - 0.17}]
    set geom($dev) [list $pitch $ring $bottom $gate $step $length]
}

# ============================================================================
# Tracks
# ============================================================================
# Each channel holds horizontal metal2 tracks at a 0.8 um pitch, counted
# outwards from the row's guard ring.

set tracks {}

proc track_y {dev y side index} {
    lassign $::geom($dev) pitch ring
    return [snap5 [expr {$y + $side * ($ring + 0.6 + 0.8 * $index)}]]
}

proc channel {dev y side nets} {
    set found {}
    set index 0
    foreach net $nets {
        dict set found $net [track_y $dev $y $side $index]
        incr index
    }
    return $found
}

proc strap {x y0 y1} {
    rect m1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $y1
    contact via1 $x $y1 0.26
}

# ============================================================================
# Rows
# ============================================================================
# A row places its units left to right. Orientation 1 has the gates up and
# the strips down, -1 is mirrored. A unit is {gate drain source}, or the name
# of the guard ring's net for a dummy, whose strips, gate and ring are joined.
# The gate leaves off centre, opposite in the two rows, so that the two rows
# of a quad reach their shared gate tracks without meeting.

proc row {dev y side units strips gates} {
    lassign $::geom($dev) pitch ring bottom gate step length
    set count [llength $units]
    set x [expr {-($count - 1) * $step / 2.0}]
    set orient [expr {$side > 0 ? 0 : "v"}]
    foreach unit $units {
        getcell $::cell($dev) $orient child 0 0 parent [snap5 $x]um [snap5 $y]um
        set pad [expr {$pitch / 2.0 + $length / 2.0 - 0.02}]
        set gy  [expr {$y + $side * $gate}]
        rect m1 [expr {$x - $pad}] [expr {$gy - 0.115}] [expr {$x + $pad}] [expr {$gy + 0.115}]
        set start [expr {$y + $side * $bottom}]
        set ringy [expr {$y + $side * ($ring - 0.085)}]
        if {[llength $unit] == 1} {
            foreach dx [list -$pitch 0 $pitch] {
                strap [expr {$x + $dx}] $start [dict get $strips $unit]
            }
            rect m1 [expr {$x - 0.115}] $gy [expr {$x + 0.115}] [expr {$ringy + $side * 0.145}]
            rect mcon [expr {$x - 0.085}] [expr {$ringy - 0.085}] [expr {$x + 0.085}] [expr {$ringy + 0.085}]
            set under [expr {$y - $side * ($ring - 0.085)}]
            rect mcon [expr {$x - 0.085}] [expr {$under - 0.085}] [expr {$x + 0.085}] [expr {$under + 0.085}]
        } else {
            lassign $unit gatenet drain source
            strap [expr {$x - 0.3 * $side}] $gy [dict get $gates $gatenet]
            strap [expr {$x - $pitch}] $start [dict get $strips $drain]
            strap $x $start [dict get $strips $source]
            strap [expr {$x + $pitch}] $start [dict get $strips $drain]
        }
        set x [expr {$x + $step}]
    }
    set half [expr {$count * $step / 2.0 + 0.5}]
    foreach channel [list $strips $gates] {
        dict for {net ty} $channel {
            lappend ::tracks [list $net $ty [expr {-$half}] $half]
        }
    }
}

# ============================================================================
# Floorplan
# ============================================================================
# From the bottom: n tail, n pair, p pair, p tail. Each pair is a two-row
# quad (ABBA over BAAB) and each tail interdigitates its mirror with the
# reference diode; every row ends in dummies.

set n1 {INN DN1 NS}
set n2 {INP DN2 NS}
set p1 {INN DP1 PS}
set p2 {INP DP2 PS}
set nt {IBN NS  VSS}
set nr {IBN IBN VSS}
set pt {IBP PS  VDD}
set pr {IBP IBP VDD}

# n tail
set y 0
row ntail $y 1 [list VSS $nr $nt $nr $nt $nr VSS] \
    [channel ntail $y -1 {VSS NS IBN}] [channel ntail $y 1 {IBN}]
set y [expr {[track_y ntail $y 1 0] + 0.8 + [lindex $geom(npair) 1] + 0.6 + 2.4}]

# n pair
set gap [expr {2 * [lindex $geom(npair) 1] + 2.0}]
set inner [channel npair $y 1 {INN INP}]
row npair $y 1 [list VSS $n1 $n2 $n2 $n1 VSS] [channel npair $y -1 {NS DN1 DN2 VSS}] $inner
set y [expr {$y + $gap}]
row npair $y -1 [list VSS $n2 $n1 $n1 $n2 VSS] [channel npair $y 1 {NS DN1 DN2 VSS}] $inner
set y [expr {[track_y npair $y 1 3] + 4.0 + [lindex $geom(ppair) 1] + 0.6 + 1.6}]

# p pair, in one n-well on PS
set low $y
set gap [expr {2 * [lindex $geom(ppair) 1] + 2.0}]
set inner [channel ppair $y 1 {INN INP}]
row ppair $y 1 [list PS $p1 $p2 $p2 $p1 PS] [channel ppair $y -1 {PS DP1 DP2}] $inner
set y [expr {$y + $gap}]
row ppair $y -1 [list PS $p2 $p1 $p1 $p2 PS] [channel ppair $y 1 {PS DP1 DP2}] $inner
lassign $geom(ppair) pitch ring bottom gate step
set edge [expr {2.5 * $step + $pitch + 0.655 + $margin(p)}]
set well [expr {$ring + $margin(p)}]
rect nwell -$edge [expr {$low - $well}] $edge [expr {$y + $well}]
set y [expr {[track_y ppair $y 1 2] + 4.0 + [lindex $geom(ptail) 1] + 0.6}]

# p tail
row ptail $y -1 [list VDD $pr $pt $pr $pt $pr VDD] \
    [channel ptail $y 1 {VDD PS IBP}] [channel ptail $y -1 {IBP}]

# ============================================================================
# Risers and ports
# ============================================================================
# Every net's tracks run out to metal3 risers beside the rows, left, right or
# both. Sources and rails are taken out on both sides to keep the straps
# symmetric.

set risers {
    VSS {0 0}  NS {1 1}  DN1 {2 {}}  DN2 {{} 2}  INN {3 {}}  INP {{} 3}
    IBN {4 {}} PS {5 5}  DP1 {6 {}}  DP2 {{} 6}  IBP {7 {}}  VDD {8 8}
}
set ports {VDD VSS INP INN IBN IBP DN1 DN2 DP1 DP2 NS PS}
set tracks [lsort -unique $tracks]
set outer [expr {3.5 * [lindex $geom(ntail) 4] + 2.0}]

dict for {net sides} $risers {
    lassign $sides left right
    set xs {}
    if {$left != ""}  {lappend xs [expr {-$outer - $left}]}
    if {$right != ""} {lappend xs [expr {$outer + $right}]}
    set ys {}
    foreach entry $tracks {
        lassign $entry name ty x0 x1
        if {$name != $net} continue
        lappend ys $ty
        rect m2 [expr {min($x0, [lindex $xs 0])}] [expr {$ty - 0.19}] \
            [expr {max($x1, [lindex $xs end])}] [expr {$ty + 0.19}]
        foreach x $xs {
            contact via2 $x $ty 0.28
        }
    }
    set ys [lsort -real $ys]
    set y0 [expr {[lindex $ys 0] - 0.2}]
    set y1 [expr {max([lindex $ys end] + 0.2, $y0 + 2.0)}]
    foreach x $xs {
        rect m3 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1
    }
    if {[set index [lsearch $ports $net]] >= 0} {
        set x [lindex $xs 0]
        set ty [lindex $ys end]
        box [snap5 [expr {$x - 0.2}]]um [snap5 [expr {$ty - 0.2}]]um [snap5 [expr {$x + 0.2}]]um [snap5 [expr {$ty + 0.2}]]um
        label $net c m3
        port make [expr {$index + 1}]
    }
}

# ============================================================================
# Output
# ============================================================================

select top cell
gds write build/input_pairs.gds
quit -noprompt
