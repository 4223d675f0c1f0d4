# ----------------------------------------------------------------------------
# mim.tcl   MIM unit arrays on shared bottom plates
# ----------------------------------------------------------------------------

# The units are painted, not generated, so that the units of a row pair share
# one metal3 bottom plate and stand 1 um apart. Rows go in pairs about a
# channel. The upper row of a pair drops its top-plate stubs on metal4 into
# the channel left of each unit's centre, the lower row raises them right of
# it, and each stub lands on its net's metal3 bus through via3. The buses are
# also tracks of draw.tcl, so draw::wire carries them to their trunks on
# metal2. A dummy ring surrounds the array, and every dummy top plate is tied
# to the bottom plate in the gap on its left.

namespace eval mim {
    variable gap    1.0     ;# capm to capm
    variable edge   1.4     ;# capm to a channel bus, capm.11 needs 1.34
    variable margin 1.0     ;# bottom plate beyond the outer dummies
    variable bus    0.8     ;# channel bus width
    variable shield 0.4     ;# width of a vssa bus between two others
    variable space  1.0     ;# channel bus spacing, 0.3 put 150 fF on each inner node
    variable plates {}      ;# y0 y1 of each bottom plate
    variable half 0         ;# half width of the bottom plates
    variable top 0
}

proc mim::half {side units} {
    variable gap
    variable margin
    return [expr {($units + 2) * ($side + $gap) / 2 + $margin - $gap / 2}]
}

proc mim::unit {x y side} {
    draw::rect mimcap $x $y [expr {$x + $side}] [expr {$y + $side}]
    draw::rect mimcapcontact [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $side - 0.2}] [expr {$y + $side - 0.2}]
    draw::rect metal4 [expr {$x + 0.195}] [expr {$y + 0.195}] [expr {$x + $side - 0.195}] [expr {$y + $side - 0.195}]
}

# rows lists the unit rows top to bottom, one character a unit; nets maps a
# character to its top-plate net, and D is a dummy. buses lists the channel
# buses top to bottom in the first channel, and every other channel has
# them in reverse, so the array is point-symmetric. Returns the array's top.
proc mim::array {y side rows nets buses} {
    variable gap
    variable edge
    variable margin
    variable bus
    variable space
    variable plates
    variable half
    variable top

    set pitch [expr {$side + $gap}]
    set count [expr {[string length [lindex $rows 0]] + 2}]
    set half [expr {$count * $pitch / 2 + $margin - $gap / 2}]
    set x0 [expr {-$count * $pitch / 2 + $gap / 2}]
    set x1 [expr {-$x0}]
    variable shield
    set widths [lmap net $buses {expr {$net eq "vssa" ? $shield : $bus}}]
    set depth [expr {2 * $edge + [tcl::mathop::+ {*}$widths] + ([llength $buses] - 1) * $space}]

    # rows bottom to top, with the ring's dummy rows and the channels
    set ring [string repeat D $count]
    set order [list [list $ring none]]
    set index [llength $rows]
    foreach row [lreverse $rows] {
        incr index -1
        lappend order [list D${row}D [expr {$index % 2 ? "above" : "below"}]]
    }
    lappend order [list $ring none]

    # contacts need the 10 nm grid
    set y [expr {ceil($y * 100) / 100.0}]
    set at [expr {$y + $margin}]
    set start $y
    set channels [expr {[llength $rows] / 2}]
    set channel 0
    set last none
    foreach entry $order {
        lassign $entry units side_of

        # a channel between the rows of a pair, buses top first
        if {$side_of eq "below" && $last eq "above"} {
            set bottom [expr {$at - $gap}]
            lappend plates [list $start [expr {$bottom + 0.3}]]
            set list [expr {($channels - 1 - $channel) % 2 ? [lreverse $buses] : $buses}]
            set by [expr {$bottom + $depth - $edge}]
            foreach net $list {
                set w [expr {$net eq "vssa" ? $shield : $bus}]
                set by [expr {$by - $w / 2}]
                set bus_y($channel,$net) $by
                draw::rect metal3 $x0 [expr {$by - $w / 2}] $x1 [expr {$by + $w / 2}]
                # stitched in the gaps between columns, clear of the stubs
                for {set k 0} {$k <= $count} {incr k} {
                    set vx [expr {$x0 + $k * $pitch - $gap / 2}]
                    draw::centred via2 [expr {min(max($vx, $x0 + 0.3), $x1 - 0.3)}] $by 0.28 0.28
                }
                draw::track caps $net $by $x0 $x1 $w
                set by [expr {$by - $w / 2 - $space}]
            }
            set at [expr {$bottom + $depth}]
            set start [expr {$at - 0.3}]
            incr channel
        }
        set last $side_of

        # units, stubs into the channel below now and above once it is drawn
        for {set k 0} {$k < $count} {incr k} {
            set ux [expr {$x0 + $k * $pitch}]
            set char [string index $units $k]
            unit $ux $at $side
            set cy [expr {$at + $side / 2}]
            if {$char eq "D"} {
                set tx [expr {$ux - $gap / 2}]
                draw::rect metal4 [expr {$tx - 0.23}] [expr {$cy - 0.4}] [expr {$ux + 0.5}] [expr {$cy + 0.4}]
                draw::centred via3 $tx $cy 0.32 0.32
            } elseif {$side_of eq "below"} {
                set sx [expr {round(($ux + $side / 4) * 100) / 100.0}]
                set by $bus_y([expr {$channel - 1}],[dict get $nets $char])
                draw::rect metal4 [expr {$sx - 0.25}] [expr {$by - 0.25}] [expr {$sx + 0.25}] [expr {$at + 0.5}]
                draw::centred via3 $sx $by 0.32 0.32
            } else {
                lappend rise($channel) [list [expr {round(($ux + 3 * $side / 4) * 100) / 100.0}] $at [dict get $nets $char]]
            }
        }
        set at [expr {$at + $pitch}]
    }
    set top [expr {$at - $gap + $margin}]
    lappend plates [list $start $top]

    foreach channel [::array names rise] {
        foreach stub $rise($channel) {
            lassign $stub sx uy net
            set by $bus_y($channel,$net)
            draw::rect metal4 [expr {$sx - 0.25}] [expr {$uy + $side - 0.5}] [expr {$sx + 0.25}] [expr {$by + 0.25}]
            draw::centred via3 $sx $by 0.32 0.32
        }
    }

    # bottom plates
    foreach plate $plates {
        lassign $plate a b
        draw::rect metal3 [expr {-$half}] $a $half $b
    }
    set draw::extent [expr {max($draw::extent, $half)}]
    return $top
}

# After draw::wire, each bottom plate runs on to the plate trunks, which
# rise on metal3 to the top of the array.
proc mim::plates {net from} {
    variable plates
    variable half
    variable top
    set trunk [dict get $draw::trunkx $net]
    set width [lindex $trunk 1]
    foreach tx [lreplace $trunk 1 1] {
        draw::rect metal3 [expr {$tx - $width / 2}] $from [expr {$tx + $width / 2}] $top
        foreach plate $plates {
            lassign $plate a b
            if {$tx < 0} {
                draw::rect metal3 [expr {$tx - $width / 2}] $a [expr {-$half}] $b
            } else {
                draw::rect metal3 $half $a [expr {$tx + $width / 2}] $b
            }
        }
    }
}
