# ----------------------------------------------------------------------------
# draw.tcl   Mirrored device arrays, channels and trunks for Magic
# ----------------------------------------------------------------------------

# Every coordinate is in um, and x = 0 is the axis of the cell. A device array
# is one generated device whose fingers are dealt to several devices and to
# dummies. Its strips join on horizontal metal2 buses inside the array, or
# drop metal3 stubs to a channel below it. Every bus and channel track is a
# track, and a track runs to its net's trunks: left for the first net of a
# mirrored pair, right for the second, both sides for any other net.

namespace eval draw {
    variable dev            ;# name,key -> value
    variable tracks {}      ;# row net y x0 x1 width heavy
    variable taps           ;# channel,net -> list of x, y and kind
    variable slots          ;# channel,net -> y
    variable width          ;# net -> trunk width
    variable lane           ;# net -> channel track width
    variable slotwidth      ;# channel,net -> track width
    variable sides both     ;# both, or right for trunks on the right only
    variable flat {}        ;# wide channel tracks without metal4
    variable trunkx         ;# net -> trunk x, width and x
    variable placed {}      ;# device, x and y of each finger
    variable extent 0
}

proc draw::q {v} { return [format %.3f [expr {round($v * 200) / 200.0}]] }

proc draw::rect {layer x1 y1 x2 y2} {
    box [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}

proc draw::centred {layer x y w h} {
    rect $layer [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
}

# metal1 to metal3 at one point
proc draw::stack {x y {m1 {0.26 0.40}}} {
    centred metal1 $x $y {*}$m1
    centred via1   $x $y 0.26 0.26
    centred metal2 $x $y 0.40 0.28
    centred via2   $x $y 0.28 0.28
    centred metal3 $x $y 0.40 0.40
}

# whole resistor head, metal1 up to metal3 over its height
proc draw::pad_head {x b d} {
    draw::rect metal2 [expr {$x - 0.6}] [expr {$b + 0.05}] [expr {$x + 0.6}] [expr {$d - 0.05}]
    draw::rect metal3 [expr {$x - 0.6}] [expr {$b + 0.05}] [expr {$x + 0.6}] [expr {$d - 0.05}]
    for {set y [expr {$b + 0.35}]} {$y < $d - 0.3} {set y [expr {$y + 0.5}]} {
        foreach vx [list [expr {$x - 0.3}] [expr {$x + 0.3}]] { draw::centred via1 $vx $y 0.26 0.26 }
    }
    for {set y [expr {$b + 0.4}]} {$y < $d - 0.35} {set y [expr {$y + 0.6}]} {
        foreach vx [list [expr {$x - 0.3}] [expr {$x + 0.3}]] { draw::centred via2 $vx $y 0.28 0.28 }
    }
}

# Channel tracks at least 0.5 um wide also run on metal4, unless plain lists
# them as channel,net.
proc draw::widths {trunks {lanes {}} {plain {}}} {
    variable width
    variable lane
    variable flat
    array set width $trunks
    array set lane $lanes
    set flat $plain
}

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

# Places a generated device centred on x (or with its left or right side at
# x, given as {left X} or {right X}), flipped left to right if asked, and
# reads its drawn layers back from the cell that Magic wrote.
proc draw::place {name gen x y params {flip 0}} {
    variable dev
    variable extent
    # generate away from the drawing, or Magic may name an earlier instance
    box -1000um [q $y]um -1000um [q $y]um
    magic::gencell sky130::$gen $name {*}$params
    select cell $name
    set cell [instance list celldef]
    if {![info exists dev(written,$cell)]} { writeall force $cell }
    set dev(written,$cell) 1
    set file [open $cell.mag]
    set layer ""
    set layers [dict create]
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend layers $layer [list [expr {$a / 200.0}] [expr {$b / 200.0}] \
                [expr {$c / 200.0}] [expr {$d / 200.0}]]
        }
        if {[regexp {^string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            set fixed [list [expr {$a / 200.0}] [expr {$b / 200.0}] [expr {$c / 200.0}] [expr {$d / 200.0}]]
        }
    }
    close $file

    # the fixed box's lower left corner goes to dx y
    lassign $fixed fa fb fc fd
    switch [lindex $x 0] {
        left    { set dx [lindex $x 1] }
        right   { set dx [expr {[lindex $x 1] - ($fc - $fa)}] }
        default { set dx [expr {$x - ($fc - $fa) / 2}] }
    }
    move e [q [expr {$dx + 1000}]]um
    set ox [expr {$dx - $fa}]
    set oy [expr {$y - $fb}]

    # sideways flips about the drawn box, not the fixed one
    select cell $name
    lassign [box values] a b c d
    set centre [expr {($a + $c) / 400.0}]
    if {$flip} { sideways }
    set dev($name,x0) [expr {$ox + $fa}]
    set dev($name,x1) [expr {$ox + $fc}]
    set dev($name,y0) $y
    set dev($name,y1) [expr {$oy + $fd}]
    foreach key [dict keys $layers] {
        set shifted {}
        foreach r [dict get $layers $key] {
            lassign $r a b c d
            set a [expr {$a + $ox}]
            set c [expr {$c + $ox}]
            if {$flip} { lassign [list [expr {2 * $centre - $c}] [expr {2 * $centre - $a}]] a c }
            lappend shifted [list $a [expr {$b + $oy}] $c [expr {$d + $oy}]]
        }
        set dev($name,$key) [lsort -real -index 0 $shifted]
    }
    set extent [expr {max($extent, abs($dev($name,x0)), abs($dev($name,x1)))}]
    return $name
}

proc draw::layer {name args} {
    variable dev
    foreach key $args {
        if {[info exists dev($name,$key)]} { return $dev($name,$key) }
    }
    error "$name has none of $args"
}

proc draw::track {row net y x0 x1 {w 0.3} {heavy 0}} {
    variable tracks
    lappend tracks [list $row $net $y $x0 $x1 $w $heavy]
}

# ----------------------------------------------------------------------------
# Device arrays
# ----------------------------------------------------------------------------

# Nets of the strips between fingers. Each entry of fingers is a device of
# nets (drain gate source) or - for a dummy, which takes the net of the strip
# it shares on its gate and both sides. The first device finger puts its
# source outward unless first is d.
proc draw::strips {fingers nets {first s}} {
    set strip [lrepeat [expr {[llength $fingers] + 1}] ""]
    set i 0
    foreach owner $fingers {
        if {$owner ne "-"} {
            lassign [dict get $nets $owner] d g s
            set left [lindex $strip $i]
            if {$left eq ""} { set left [expr {$first eq "s" ? $s : $d}] }
            if {$left eq $s} { set right $d } elseif {$left eq $d} { set right $s } else {
                error "finger $i of $owner can't share a strip on $left"
            }
            lset strip $i $left
            lset strip [expr {$i + 1}] $right
        }
        incr i
    }

    # dummies take the net of the strip they share
    for {set pass 0} {$pass < 2} {incr pass} {
        set i 0
        foreach owner $fingers {
            if {$owner eq "-"} {
                set net [lindex $strip $i]
                if {$net eq ""} { set net [lindex $strip [expr {$i + 1}]] }
                lset strip $i $net
                lset strip [expr {$i + 1}] $net
            }
            incr i
        }
    }
    return $strip
}

# Draws one generated device whose fingers belong to several devices.
# buses lists strip nets, bottom to top, that join on metal2 inside the
# array (twice for a rail on both sides, - for an empty slot); a net in heavy
# also gets metal3 over its bus, and metal4 along its track where the bus is
# at least 0.5 um wide. Other strip nets drop stubs to the channel named row.
# gates lists the gate nets, bottom to top, on buses above the array from gate
# level on.
proc draw::fingers {row name gen x y w l fingers nets buses gates args} {
    variable dev
    set options [dict merge {heavy {} first s flip 0 level 0} $args]
    set strip [strips $fingers $nets [dict get $options first]]
    set params [list w $w l $l nf [llength $fingers] guard 1 topc 1 botc 0 viagb 100]
    place $name $gen $x $y $params [dict get $options flip]
    if {[dict get $options flip]} {
        set strip [lreverse $strip]
        set fingers [lreverse $fingers]
    }
    set rail [expr {[string match *pfet* $gen] ? "vdda" : "vssa"}]

    set xs [lmap r [layer $name ndiffc pdiffc] {expr {([lindex $r 0] + [lindex $r 2]) / 2}}]
    set r [lindex [layer $name ndiffc pdiffc] 0]
    set sb [lindex $r 1]
    set st [lindex $r 3]
    set pads [lmap r [layer $name polycont] {list [expr {([lindex $r 0] + [lindex $r 2]) / 2}] [expr {([lindex $r 1] + [lindex $r 3]) / 2}]}]
    set pitch [expr {[lindex $xs 1] - [lindex $xs 0]}]

    # ring to its rail below the array
    set ring [lindex [lsort -real -index 1 [layer $name metal1]] 0]
    set ringy [expr {([lindex $ring 1] + [lindex $ring 3]) / 2}]
    set rx0 [expr {[lindex $ring 0] + 0.3}]
    set rx1 [expr {[lindex $ring 2] - 0.3}]
    if {[llength $buses]} {
        set count [expr {max(2, int(($rx1 - $rx0) / 2.0) + 1)}]
        for {set k 0} {$k < $count} {incr k} {
            set rx [expr {$rx0 + $k * ($rx1 - $rx0) / ($count - 1)}]
            centred metal1 $rx $ringy 0.40 0.26
            centred via1   $rx $ringy 0.26 0.26
        }
        track $row $rail $ringy [expr {$rx0 - 0.2}] [expr {$rx1 + 0.2}]
    } elseif {$rail ni $strip} {
        tap $row $rail $rx0 $ringy ring
    }

    # strip buses inside the array
    # Buses off the heavy list are 0.3 um wide and the heavy ones share the
    # rest, except in arrays with empty slots, which line up with their row.
    set count [llength $buses]
    if {$count} {
        set gap 0.33
        set room [expr {$st - $sb - ($count - 1) * $gap}]
        set light [llength [lmap net $buses {expr {$net in [dict get $options heavy] ? [continue] : $net}}]]
        if {"-" in $buses || $light == $count} {
            set widths [lrepeat $count [expr {min(1.5, $room / $count)}]]
        } else {
            set hw [expr {min(1.5, ($room - 0.3 * $light) / ($count - $light))}]
            set widths [lmap net $buses {expr {$net in [dict get $options heavy] ? $hw : 0.3}}]
        }
        set by $sb
        foreach net $buses bw $widths {
            set by [expr {$by + $bw / 2}]
            set next [expr {$by + $bw / 2 + $gap}]
            if {$net eq "-"} { set by $next; continue }
            set heavy [expr {$net in [dict get $options heavy]}]
            if {$heavy && $bw >= 0.5} { set heavy 2 }
            set on [lsearch -all -exact $strip $net]
            if {$on eq ""} { error "$name has no strip on $net" }
            foreach i $on {
                set sx [lindex $xs $i]
                centred metal1 $sx $by 0.26 [expr {max(0.40, $bw)}]
                set n [expr {max(1, int(($bw + 0.24) / 0.5))}]
                for {set v 0} {$v < $n} {incr v} {
                    set vy [expr {$by + ($v - ($n - 1) / 2.0) * 0.5}]
                    centred via1 $sx $vy 0.26 0.26
                    if {$heavy} { centred via2 $sx $vy 0.28 0.28 }
                    if {$heavy == 2} { centred via3 $sx $vy 0.32 0.32 }
                }
            }
            set x0 [expr {[lindex $xs [lindex $on 0]] - 0.2}]
            set x1 [expr {[lindex $xs [lindex $on end]] + 0.2}]
            if {$heavy} { rect metal3 $x0 [expr {$by - $bw / 2}] $x1 [expr {$by + $bw / 2}] }
            if {![info exists dev($name,bus,$net)]} { set dev($name,bus,$net) [list $by $bw $x0 $x1] }
            track $row $net $by $x0 $x1 [expr {max(0.3, $bw)}] $heavy
            set by $next
        }
    }

    # other strips drop to the channel, the rail strips to the ring
    set i 0
    foreach net $strip {
        set sx [lindex $xs $i]
        incr i
        if {$net in $buses} { continue }
        if {$net eq $rail} {
            rect metal1 [expr {$sx - 0.115}] [lindex $ring 1] [expr {$sx + 0.115}] [expr {$sb + 0.1}]
            tap $row $rail $sx $ringy ring
            continue
        }
        # a narrow strip keeps its pad clear of the gate contact above
        if {$pitch > 1.0} {
            set ty [expr {$sb + 0.2}]
            stack $sx $ty {0.40 0.26}
        } else {
            set ty [expr {$sb + 0.25}]
            stack $sx $ty
        }
        tap $row $net $sx $ty
    }

    # gates rise to buses above the ring, dummies join their outer strip
    set ringtop [lindex [lindex [lsort -real -index 3 [layer $name locali]] end] 3]
    set level [dict get $options level]
    set i 0
    foreach owner $fingers pad $pads {
        lassign $pad px pady
        set above [expr {$pady > $st}]
        if {$owner eq "-"} {
            set outer [expr {$i == 0 ? $i : $i + 1}]
            set sx [lindex $xs $outer]
            set from [expr {$above ? $st - 0.1 : $sb + 0.1}]
            rect metal1 [expr {$sx - 0.115}] [expr {min($from, $pady - 0.115)}] [expr {$sx + 0.115}] [expr {max($from, $pady + 0.115)}]
            rect metal1 [expr {min($sx, $px)}] [expr {$pady - 0.115}] [expr {max($sx, $px)}] [expr {$pady + 0.115}]
        } else {
            variable placed
            lappend placed [list $owner $px [expr {($sb + $st) / 2}]]
            set net [lindex [dict get $nets $owner] 1]
            set k [lsearch -exact $gates $net]
            set gy [expr {$ringtop + 0.45 + ($k + $level) * 0.6}]
            if {$above} {
                rect metal1 [expr {$px - 0.13}] [expr {$pady - 0.115}] [expr {$px + 0.13}] [expr {$gy + 0.2}]
                centred via1 $px $gy 0.26 0.26
                lappend gatex($net) $px
            } else {
                lappend below($net) $px $pady $gy
            }
        }
        incr i
    }

    # Short gates alternate their contacts. The lower ones join on metal1,
    # which rises in the gap right of the ring to the net's bus.
    foreach net [array names below] {
        set rx [expr {$dev($name,x1) + 0.3}]
        set bx [lsort -real [lmap {px py gy} $below($net) {set px}]]
        lassign $below($net) - py gy
        rect metal1 [expr {[lindex $bx 0] - 0.13}] [expr {$py - 0.115}] [expr {$rx + 0.13}] [expr {$py + 0.115}]
        rect metal1 [expr {$rx - 0.13}] [expr {$py - 0.115}] [expr {$rx + 0.13}] [expr {$gy + 0.2}]
        centred via1 $rx $gy 0.26 0.26
        lappend gatex($net) $rx
    }
    set k 0
    foreach net $gates {
        set gy [expr {$ringtop + 0.45 + ($k + $level) * 0.6}]
        incr k
        if {$net eq "-"} { continue }
        # a gate net without fingers is a shield over the whole array
        set gx [lsort -real [expr {[info exists gatex($net)] ? $gatex($net) : [lmap pad $pads {lindex $pad 0}]}]]
        track $row $net $gy [expr {[lindex $gx 0] - 0.2}] [expr {[lindex $gx end] + 0.2}]
    }
    set dev($name,top) [expr {$ringtop + 0.45 + ([llength $gates] + $level) * 0.6}]
    return $dev($name,top)
}

# ----------------------------------------------------------------------------
# Resistors and capacitors
# ----------------------------------------------------------------------------

proc draw::tap {channel net x y {kind stub}} {
    variable taps
    lappend taps($channel,$net) [list $x $y $kind]
}

# The bottom head drops from its centre, the top head from the gap on the
# side given by direction (-1 left, 1 right).
proc draw::res {channel name gen x y params nets direction} {
    variable dev
    place $name $gen $x $y $params
    lassign $nets top bottom
    lassign [lsort -real -index 1 [layer $name xpolycontact]] low high
    lassign $low a b c d
    set hx [expr {($a + $c) / 2}]
    set hy [expr {($b + $d) / 2}]
    stack $hx $hy
    tap $channel $bottom $hx $hy
    lassign $high a b c d
    set gx [expr {$direction < 0 ? $dev($name,x0) - 0.3 : $dev($name,x1) + 0.3}]
    set hy [expr {($b + $d) / 2}]
    rect metal1 [expr {min($a, $gx - 0.2)}] [expr {$hy - 0.15}] [expr {max($c, $gx + 0.2)}] [expr {$hy + 0.15}]
    stack $gx $hy {0.40 0.30}
    tap $channel $top $gx $hy
    tap $channel vssa [expr {$dev($name,x0) + 0.2}] $dev($name,y0) ring
    return $dev($name,y1)
}

# A MIM capacitor's top plate leaves on metal4 away from the generator's
# metal4 strip of its bottom plate, and both fall on metal3 2.5 um out.
proc draw::cap {channel name gen x y params nets flip} {
    variable dev
    variable extent
    place $name $gen $x $y $params $flip
    lassign $nets top bottom
    set plate [lindex [layer $name mimcapcontact] 0]
    set strip [lindex [layer $name via3] 0]
    set py [expr {([lindex $plate 1] + [lindex $plate 3]) / 2}]
    if {$flip} {
        set tx [expr {[lindex $plate 2] + 2.5}]
        rect metal4 [lindex $plate 2] [expr {$py - 0.4}] [expr {$tx + 0.3}] [expr {$py + 0.4}]
        set bx [expr {[lindex $strip 0] - 2.5}]
        rect metal4 [expr {$bx - 0.3}] [expr {$py - 0.4}] [lindex $strip 2] [expr {$py + 0.4}]
    } else {
        set tx [expr {[lindex $plate 0] - 2.5}]
        rect metal4 [expr {$tx - 0.3}] [expr {$py - 0.4}] [lindex $plate 0] [expr {$py + 0.4}]
        set bx [expr {[lindex $strip 2] + 2.5}]
        rect metal4 [lindex $strip 0] [expr {$py - 0.4}] [expr {$bx + 0.3}] [expr {$py + 0.4}]
    }
    foreach {cx net} [list $tx $top $bx $bottom] {
        centred via3   $cx $py 0.32 0.32
        centred metal3 $cx $py 0.50 0.50
        tap $channel $net $cx $py
    }
    set extent [expr {max($extent, abs($tx) + 0.5, abs($bx) + 0.5)}]
    return $dev($name,y1)
}

# ----------------------------------------------------------------------------
# Channels and trunks
# ----------------------------------------------------------------------------

# Reserves one track a slot from y up and returns the channel's top. A slot
# given as a pair holds the left net's track left of the axis and the right
# net's right of it.
proc draw::channel {name y slotlist} {
    variable slots
    variable slotwidth
    variable lane
    set y [expr {$y + 0.45}]
    foreach slot $slotlist {
        set w 0.3
        foreach net $slot { if {[info exists lane($net)]} { set w [expr {max($w, $lane($net))}] } }
        foreach net $slot {
            set slots($name,$net) [expr {$y + $w / 2}]
            set slotwidth($name,$net) $w
        }
        set y [expr {$y + $w + 0.4}]
    }
    return [expr {$y + 0.05}]
}

# metal2 of a strapped resistor head to metal3
proc draw::head {x y} {
    centred via2   $x $y 0.28 0.28
    centred metal3 $x $y 0.50 0.50
}

# Resistors left to right from x. Adjacent heads on one net are strapped on
# metal1 to metal3, or to metal2 for a net in thin, and the last head of each
# strapped group on a net of reach drops a stub, a top head left of its
# centre and a bottom head right of it.
proc draw::chain {channel x y gen entries reach {thin {}}} {
    variable dev
    set top $y
    set last {}
    set pending {}
    foreach {name params nets} $entries {
        place $name $gen [list left $x] $y $params
        lassign [lsort -real -index 1 [layer $name xpolycontact]] low high
        set heads {}
        foreach net $nets r [list $high $low] offset {-0.4 0.4} level {top bottom} {
            lassign $r a b c d
            set hx [expr {($a + $c) / 2}]
            set hy [expr {($b + $d) / 2}]
            rect metal2 [expr {$hx - 0.6}] [expr {$b + 0.05}] [expr {$hx + 0.6}] [expr {$d - 0.05}]
            for {set vy [expr {$b + 0.35}]} {$vy < $d - 0.3} {set vy [expr {$vy + 0.5}]} {
                foreach vx [list [expr {$hx - 0.3}] [expr {$hx + 0.3}]] { centred via1 $vx $vy 0.26 0.26 }
            }
            set strapped 0
            foreach {px pnet pb pd} $last {
                if {$pnet eq $net && abs($pb - $b) < 0.01} {
                    rect metal1 $px [expr {$b + 0.05}] $hx [expr {$d - 0.05}]
                    rect metal2 $px [expr {$b + 0.05}] $hx [expr {$d - 0.05}]
                    if {$net ni $thin} {
                        rect metal3 [expr {$px - 0.45}] [expr {$b + 0.05}] [expr {$hx + 0.45}] [expr {$d - 0.05}]
                        foreach sx [list $px $hx] {
                            for {set vy [expr {$b + 0.4}]} {$vy < $d - 0.35} {set vy [expr {$vy + 0.6}]} {
                                centred via2 $sx $vy 0.28 0.28
                            }
                        }
                    }
                    set strapped 1
                }
            }
            if {!$strapped && [dict exists $pending $level]} {
                lassign [dict get $pending $level] pnet tx ty
                head $tx $ty
                tap $channel $pnet $tx $ty
                dict unset pending $level
            }
            if {$net in $reach} { dict set pending $level [list $net [expr {$hx + $offset}] $hy] }
            set dev($name,$level) [list $hx $hy $b $d]
            lappend heads $hx $net $b $d
        }
        set last $heads
        tap $channel vssa [expr {$dev($name,x0) + 0.2}] $dev($name,y0) ring
        set top [expr {max($top, $dev($name,y1))}]
        set x [expr {$dev($name,x1) + 0.6}]
    }
    dict for {level found} $pending {
        lassign $found pnet tx ty
        head $tx $ty
        tap $channel $pnet $tx $ty
    }
    return $top
}

# Nets in joined are strapped by the script and need no trunk.
proc draw::wire {columns ports labels {joined {}}} {
    variable tracks
    variable taps
    variable slots
    variable width
    variable extent
    variable sides
    variable slotwidth
    variable flat
    variable trunkx

    # channel tracks from their taps
    foreach key [array names taps] {
        lassign [split $key ,] channel net
        if {![info exists slots($key)]} { error "no track for $net in $channel" }
        set y $slots($key)
        set xs {}
        set last ""
        foreach tap [lsort -real -index 0 $taps($key)] {
            lassign $tap x from kind
            lappend xs $x
            if {$kind eq "ring"} {
                rect metal1 [expr {$x - 0.15}] [expr {min($y, $from) - 0.2}] [expr {$x + 0.15}] [expr {max($y, $from) + 0.2}]
                centred via1 $x $y 0.26 0.26
                continue
            }
            rect metal3 [expr {$x - 0.2}] [expr {min($y, $from) - 0.2}] [expr {$x + 0.2}] [expr {max($y, $from) + 0.2}]
            if {$last ne "" && $x - $last < 0.7} {
                # stubs this close share one via
                rect metal3 $last [expr {$y - 0.2}] $x [expr {$y + 0.2}]
                continue
            }
            centred via2 $x $y 0.28 0.28
            if {$slotwidth($key) >= 0.5 && $key ni $flat} {
                centred metal3 $x $y 0.50 0.50
                centred via3   $x $y 0.32 0.32
            }
            set last $x
        }
        set xs [lsort -real $xs]
        track $channel $net $y [expr {[lindex $xs 0] - 0.25}] [expr {[lindex $xs end] + 0.25}] $slotwidth($key) \
            [expr {$slotwidth($key) >= 0.5 && $key ni $flat ? 2 : 0}]
    }

    # tracks of a net without trunks join along their row
    set rows {}
    foreach t $tracks {
        lassign $t row net y x0 x1 w heavy
        set key [list $net [q $y]]
        if {[dict exists $rows $key]} {
            lassign [dict get $rows $key] - - - a b
            set t [list $row $net $y [expr {min($a, $x0)}] [expr {max($b, $x1)}] $w $heavy]
        }
        dict set rows $key $t
    }
    set count [dict create]
    dict for {key t} $rows { dict incr count [lindex $key 0] }

    # trunk columns outward from the widest row, a pair on its two sides
    set at [expr {$extent + 1.0}]
    set trunkx [dict create]
    foreach column $columns {
        set w 0.4
        foreach net $column { if {[info exists width($net)]} { set w [expr {max($w, $width($net))}] } }
        set x [expr {$at + $w / 2}]
        if {[llength $column] == 2} {
            dict set trunkx [lindex $column 0] [list [expr {-$x}] $w]
            dict set trunkx [lindex $column 1] [list $x $w]
        } elseif {$sides eq "right"} {
            dict set trunkx $column [list $x $w]
        } else {
            dict set trunkx $column [list [expr {-$x}] $w $x]
        }
        set at [expr {$at + $w + 0.4}]
    }

    # tracks run to their trunks
    set drawn {}
    foreach t $tracks { if {[dict exists $trunkx [lindex $t 1]]} { lappend drawn $t } }
    dict for {key t} $rows { if {![dict exists $trunkx [lindex $key 0]]} { lappend drawn $t } }
    foreach t $drawn {
        lassign $t row net y x0 x1 w heavy
        set ends {}
        if {[dict exists $trunkx $net]} {
            set trunk [dict get $trunkx $net]
            set tw [lindex $trunk 1]
            foreach tx [lreplace $trunk 1 1] {
                set x0 [expr {min($x0, $tx - $tw / 2)}]
                set x1 [expr {max($x1, $tx + $tw / 2)}]
                lappend ends $tx
                lappend reach($net,$tx) [expr {$y - $w / 2}] [expr {$y + $w / 2}]
            }
        } elseif {$net ni $joined && ([dict get $count $net] > 1 || $net in $ports || $net in $labels)} {
            error "$net needs a trunk"
        }
        rect metal2 $x0 [expr {$y - $w / 2}] $x1 [expr {$y + $w / 2}]
        if {$heavy == 2} { rect metal4 $x0 [expr {$y - $w / 2}] $x1 [expr {$y + $w / 2}] }
        foreach tx $ends {
            set n [expr {max(1, int(($tw - 0.1) / 0.45))}]
            set m [expr {max(1, int(($w - 0.02) / 0.45))}]
            for {set i 0} {$i < $n} {incr i} {
                for {set j 0} {$j < $m} {incr j} {
                    set vx [expr {$tx + ($i - ($n - 1) / 2.0) * 0.45}]
                    set vy [expr {$y + ($j - ($m - 1) / 2.0) * 0.45}]
                    centred via2 $vx $vy 0.28 0.28
                    if {$heavy == 2 && $j == 0 && $i % 2 == 0} { centred via3 $vx $y 0.32 0.32 }
                }
            }
        }
    }

    # trunks, labelled where a port or a probed net
    foreach net [dict keys $trunkx] {
        set trunk [dict get $trunkx $net]
        set tw [lindex $trunk 1]
        foreach tx [lreplace $trunk 1 1] {
            if {![info exists reach($net,$tx)]} { error "$net has a trunk and no track" }
            set ys [lsort -real $reach($net,$tx)]
            set y0 [expr {[lindex $ys 0] - 0.2}]
            set y1 [expr {max([lindex $ys end] + 0.2, $y0 + 1.0)}]
            rect metal3 [expr {$tx - $tw / 2}] $y0 [expr {$tx + $tw / 2}] $y1
            if {![info exists pins($net)] && ($net in $ports || $net in $labels)} {
                box [q [expr {$tx - $tw / 2}]]um [q $y0]um [q [expr {$tx + $tw / 2}]]um [q $y1]um
                label $net c metal3
                if {$net in $ports} { port make }
                set pins($net) [list [expr {$tx - $tw / 2}] $y0 [expr {$tx + $tw / 2}] $y1]
            }
        }
    }

    # ports that no device reaches still get a labelled pad
    foreach net $ports {
        if {[info exists pins($net)]} { continue }
        set x [expr {$at + 0.2}]
        set at [expr {$at + 0.8}]
        rect metal3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.8
        box [q [expr {$x - 0.2}]]um 0um [q [expr {$x + 0.2}]]um 0.8um
        label $net c metal3
        port make
        set pins($net) [list [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.8]
    }

    # finger positions for position-dependent runs
    variable placed
    set file [open fingers.txt w]
    puts $file "# fingers.txt, written by layout/draw.tcl: device, gate x and y in um"
    foreach finger $placed { puts $file [join [lmap v $finger {expr {[string is double $v] ? [q $v] : $v}}] " "] }
    close $file

    # ports in the schematic's order
    set index 0
    foreach net $ports {
        lassign $pins($net) a b c d
        box [q $a]um [q $b]um [q $c]um [q $d]um
        port index [incr index]
    }
}
