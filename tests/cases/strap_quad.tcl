# ----------------------------------------------------------------------------
# strap_quad.tcl  generator-built n pair quad for the strap check
# ----------------------------------------------------------------------------
# Run in an empty folder in Magic's batch mode. Writes strap_quad.gds and
# straps.txt, one line a strap: row, unit, device, net, x, strip end, track.

load strap_quad

# ============================================================================
# Unit
# ============================================================================
# A two-finger nfet_01v8_lvt (drain, source, drain) in its own guard ring,
# with its poly contacts on the gate side only. The offsets are those of the
# generator's strips and poly contacts for this shape.

set width  5
set length 0.5
set pitch  [expr {$length + 0.29}]
set ring   [expr {$width / 2.0 + 0.715}]
set bottom [expr {-$width / 2.0 - 0.155}]
set gate   [expr {$width / 2.0 - 0.155 + 0.275}]
set step   [expr {2 * ($pitch + 0.655) - 0.17}]

box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt proto w $width l $length nf 2 guard 1 botc 0
set unit [instance list celldef proto]
select cell proto
delete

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

proc strap {x y0 y1} {
    rect m1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $y1
    contact via1 $x $y1 0.26
}

# ============================================================================
# Rows
# ============================================================================
# Side 1 has the gates up and the strips down, -1 is mirrored. Tracks run
# at a 0.8 um pitch outwards from the guard ring, and the gate tracks lie
# between the two rows. A dummy ties its strips, gate and ring to VSS.

set devices {A {INN DN1 NS} B {INP DN2 NS}}
set log [open straps.txt w]
set tracks {}

proc track {y side index} {
    return [snap5 [expr {$y + $side * ($::ring + 0.6 + 0.8 * $index)}]]
}

proc row {name y side units strips} {
    global pitch ring bottom gate step unit devices log
    set x [expr {-([llength $units] - 1) * $step / 2.0}]
    set index 0
    foreach net $strips {
        dict set found $net [track $y [expr {-$side}] $index]
        lappend ::tracks [list $net [dict get $found $net]]
        incr index
    }
    set gates [dict create INN [track 0 1 0] INP [track 0 1 1]]
    set number 0
    foreach device $units {
        getcell $unit [expr {$side > 0 ? 0 : "v"}] child 0 0 parent [snap5 $x]um [snap5 $y]um
        set pad [expr {$pitch / 2.0 + $::length / 2.0 - 0.02}]
        set gy [expr {$y + $side * $gate}]
        set start [expr {$y + $side * $bottom}]
        rect m1 [expr {$x - $pad}] [expr {$gy - 0.115}] [expr {$x + $pad}] [expr {$gy + 0.115}]
        if {$device == "D"} {
            set ringy [expr {$y + $side * ($ring - 0.085)}]
            set under [expr {$y - $side * ($ring - 0.085)}]
            foreach dx [list -$pitch 0 $pitch] {
                strap [expr {$x + $dx}] $start [dict get $found VSS]
                puts $log "$name $number D VSS [expr {$x + $dx}] $start [dict get $found VSS]"
            }
            rect m1 [expr {$x - 0.115}] $gy [expr {$x + 0.115}] [expr {$ringy + $side * 0.145}]
            rect mcon [expr {$x - 0.085}] [expr {$ringy - 0.085}] [expr {$x + 0.085}] [expr {$ringy + 0.085}]
            rect mcon [expr {$x - 0.085}] [expr {$under - 0.085}] [expr {$x + 0.085}] [expr {$under + 0.085}]
        } else {
            lassign [dict get $devices $device] gatenet drain source
            strap [expr {$x - 0.3 * $side}] $gy [dict get $gates $gatenet]
            foreach dx [list -$pitch 0 $pitch] net [list $drain $source $drain] {
                strap [expr {$x + $dx}] $start [dict get $found $net]
                puts $log "$name $number $device $net [expr {$x + $dx}] $start [dict get $found $net]"
            }
        }
        set x [expr {$x + $step}]
        incr number
    }
}

# Drain tracks swap order between the rows, so both devices' drains reach
# the near and the far track equally often.
set gap [expr {2 * $ring + 2.0}]
row lower 0 1 {D A B B A D} {VSS NS DN1 DN2}
row upper $gap -1 {D B A A B D} {VSS NS DN2 DN1}
lappend tracks [list INN [track 0 1 0]] [list INP [track 0 1 1]]
close $log

# ============================================================================
# Tracks and risers
# ============================================================================

set half [expr {3 * $step + 0.5}]
set risers {VSS 0 NS 1 DN1 2 DN2 3 INN 4 INP 5}
dict for {net offset} $risers {
    set x [expr {$half + 1.0 + $offset}]
    set ys {}
    foreach entry $tracks {
        lassign $entry name ty
        if {$name != $net} continue
        lappend ys $ty
        rect m2 -$half [expr {$ty - 0.19}] [expr {$x + 0.2}] [expr {$ty + 0.19}]
        contact via2 $x $ty 0.28
    }
    set ys [lsort -real $ys]
    rect m3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.2}] \
        [expr {max([lindex $ys end] + 0.2, [lindex $ys 0] + 2.0)}]
    box [snap5 [expr {$x - 0.2}]]um [snap5 [expr {[lindex $ys 0] - 0.2}]]um \
        [snap5 [expr {$x + 0.2}]]um [snap5 [expr {[lindex $ys 0] + 0.2}]]um
    label $net c m3
    port make [expr {$offset + 1}]
}

select top cell
gds write strap_quad.gds
quit -noprompt
