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
# Each channel holds horizontal metal2 tracks, counted outwards from the
# row's guard ring. A track runs between its outermost vias and then on to
# its net's risers.

set track(first) 0.6
set track(pitch) 0.8
set tracks [dict create]

proc reach {dev count} {
    lassign $::geom($dev) pitch ring
    return [expr {$ring + $::track(first) + $::track(pitch) * ($count - 1)}]
}

proc channel {dev y side nets} {
    set found {}
    set index 1
    foreach net $nets {
        dict set found $net [snap5 [expr {$y + $side * [reach $dev $index]}]]
        incr index
    }
    return $found
}

proc land {net y x} {
    set key [list $net $y]
    set span [list $x $x]
    if {[dict exists $::tracks $key]} {
        lassign [dict get $::tracks $key] x0 x1
        set span [list [expr {min($x0, $x)}] [expr {max($x1, $x)}]]
    }
    dict set ::tracks $key $span
}

proc strap {x y0 channel net} {
    set y1 [dict get $channel $net]
    rect m1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $y1
    contact via1 $x $y1 0.26
    land $net $y1 $x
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
    set edge  [expr {$count * $step / 2.0}]
    set x     [expr {$step / 2.0 - $edge}]
    set orient [expr {$side > 0 ? 0 : "v"}]
    set pad   [expr {$pitch / 2.0 + $length / 2.0 - 0.02}]
    set gy    [expr {$y + $side * $gate}]
    set start [expr {$y + $side * $bottom}]
    set ringy [expr {$y + $side * ($ring - 0.085)}]
    set under [expr {$y - $side * ($ring - 0.085)}]
    set rail  [lindex $units 0]
    set ::half($dev) [expr {$edge + 0.085}]

    foreach unit $units {
        getcell $::cell($dev) $orient child 0 0 parent [snap5 $x]um [snap5 $y]um
        rect m1 [expr {$x - $pad}] [expr {$gy - 0.115}] [expr {$x + $pad}] [expr {$gy + 0.115}]
        set left  [expr {$x - $step / 2.0}]
        set right [expr {$x + $step / 2.0}]
        if {[llength $unit] == 1} {
            rect m1 [expr {$x - 0.115}] $gy [expr {$x + 0.115}] $ringy
            set unit  [list $unit $unit $unit]
            set sides [list $left $right]
        } else {
            set gx [expr {$x - 0.3 * $side}]
            strap $gx $gy $gates [lindex $unit 0]
            set sides [list $left [expr {$gx - 0.26}] [expr {$gx + 0.26}] $right]
        }
        lassign $unit gatenet drain source
        strap [expr {$x - $pitch}] $start $strips $drain
        strap $x $start $strips $source
        strap [expr {$x + $pitch}] $start $strips $drain

        # ring, gate side and under a source on the ring's net
        foreach {x0 x1} $sides {
            rect m1 $x0 [expr {$ringy - 0.115}] $x1 [expr {$ringy + 0.115}]
            rect mcon [expr {$x0 + 0.06}] [expr {$ringy - 0.085}] [expr {$x1 - 0.06}] [expr {$ringy + 0.085}]
        }
        if {$source eq $rail} {
            rect mcon [expr {$x - 0.085}] [expr {$under - 0.085}] [expr {$x + 0.085}] [expr {$under + 0.085}]
        }
        set x [expr {$x + $step}]
    }

    # ring bars
    # Each vertical side of the ring, shared by two units, is covered in
    # metal1 and taken to the dummies' track, because the ring itself is
    # local interconnect.
    for {set index 0} {$index <= $count} {incr index} {
        set x [expr {$index * $step - $edge}]
        rect mcon [expr {$x - 0.085}] [expr {$y - $ring}] [expr {$x + 0.085}] [expr {$y + $ring}]
        strap $x [expr {$y + $side * ($ring + 0.06)}] $strips $rail
    }
}

# A quad is two rows, ABBA over BAAB, sharing their gate tracks. The upper
# row's strip tracks take the two drains in swapped order, so that the quad
# maps onto itself, A onto B, when turned about its centre. The outermost
# strip track spans the whole quad as a shield. Returns the upper row's y.

proc quad {dev y a b dummy strips gates} {
    set da [lindex $a 1]
    set db [lindex $b 1]
    set mirrored [lmap net $strips {expr {$net eq $da ? $db : ($net eq $db ? $da : $net)}}]
    set inner [channel $dev $y 1 $gates]
    set lower [channel $dev $y -1 $strips]
    row $dev $y 1 [list $dummy $a $b $b $a $dummy] $lower $inner
    set y [expr {$y + [reach $dev [llength $gates]] + $::track(first) + [lindex $::geom($dev) 1]}]
    set upper [channel $dev $y 1 $mirrored]
    row $dev $y -1 [list $dummy $b $a $a $b $dummy] $upper $inner
    set shield [lindex $strips end]
    foreach channel [list $lower $upper] {
        land $shield [dict get $channel $shield] -$::half($dev)
        land $shield [dict get $channel $shield] $::half($dev)
    }
    return $y
}

# ============================================================================
# Floorplan
# ============================================================================
# From the bottom: n tail, n pair, p pair, p tail. Each tail turns its
# strips towards its pair, and keeps a rail track between its reference
# track and its output track.

set n1 {INN DN1 NS}
set n2 {INP DN2 NS}
set p1 {INN DP1 PS}
set p2 {INP DP2 PS}
set nt {IBN NS  VSS}
set nr {IBN IBN VSS}
set pt {IBP PS  VDD}
set pr {IBP IBP VDD}

set ntail {IBN VSS NS}
set npair {NS DN1 DN2 VSS}
set ppair {PS DP1 DP2 VDD}
set ptail {IBP VDD PS}
set gates {INN INP}

# n tail
set y 0
row ntail $y -1 [list VSS $nr $nt $nr $nt $nr VSS] \
    [channel ntail $y 1 $ntail] [channel ntail $y -1 {IBN}]
set y [expr {$y + [reach ntail [llength $ntail]] + $track(pitch) + [reach npair [llength $npair]]}]

# n pair
set y [quad npair $y $n1 $n2 VSS $npair $gates]
set y [expr {$y + [reach npair [llength $npair]] + $track(pitch) + [reach ppair [llength $ppair]]}]

# p pair, in one n-well on PS
set low $y
set y [quad ppair $y $p1 $p2 PS $ppair $gates]
set edge [expr {$half(ppair) + $margin(p)}]
set well [expr {[lindex $geom(ppair) 1] + $margin(p)}]
rect nwell -$edge [expr {$low - $well}] $edge [expr {$y + $well}]
set y [expr {$y + [reach ppair [llength $ppair]] + $track(pitch) + [reach ptail [llength $ptail]]}]

# p tail
row ptail $y 1 [list VDD $pr $pt $pr $pt $pr VDD] \
    [channel ptail $y -1 $ptail] [channel ptail $y 1 {IBP}]

# ============================================================================
# Risers and ports
# ============================================================================
# Metal3 risers join each net's tracks, in columns counted outwards from the
# widest pair or the widest tail. The left and right columns of the pairs
# mirror each other with 1 and 2 swapped, and columns shared by two nets
# hold them at different heights.

set riser(gap)   1.0
set riser(pitch) 1.0
set column(pairs) [expr {max($half(npair), $half(ppair)) + $riser(gap)}]
set column(tails) [expr {max($half(ntail), $half(ptail)) + $riser(gap)}]

#   net   group   left  right
set risers {
    NS    pairs   0     0
    VSS   pairs   1     1
    DN1   pairs   2     -
    DN2   pairs   -     2
    INN   pairs   3     -
    INP   pairs   -     3
    PS    pairs   0     0
    VDD   pairs   1     1
    DP1   pairs   2     -
    DP2   pairs   -     2
    IBN   tails   0     -
    IBP   tails   0     -
}
set ports {VDD VSS INP INN IBN IBP DN1 DN2 DP1 DP2 NS PS}

foreach {net group left right} $risers {
    set xs {}
    if {$left ne "-"}  {lappend xs [expr {-$column($group) - $left * $riser(pitch)}]}
    if {$right ne "-"} {lappend xs [expr {$column($group) + $right * $riser(pitch)}]}
    set ys {}
    dict for {key span} $tracks {
        lassign $key name ty
        if {$name ne $net} continue
        lassign $span x0 x1
        lappend ys $ty
        rect m2 [expr {min($x0, [lindex $xs 0]) - 0.2}] [expr {$ty - 0.19}] \
            [expr {max($x1, [lindex $xs end]) + 0.2}] [expr {$ty + 0.19}]
        foreach x $xs {
            contact via2 $x $ty 0.28
        }
    }
    set ys [lsort -real $ys]
    foreach x $xs {
        rect m3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.2}]
    }
    set x  [lindex $xs 0]
    set ty [lindex $ys end]
    box [snap5 [expr {$x - 0.2}]]um [snap5 [expr {$ty - 0.2}]]um [snap5 [expr {$x + 0.2}]]um [snap5 [expr {$ty + 0.2}]]um
    label $net c m3
    port make [expr {[lsearch $ports $net] + 1}]
}

# ============================================================================
# Output
# ============================================================================

select top cell
gds write build/input_pairs.gds
quit -noprompt
