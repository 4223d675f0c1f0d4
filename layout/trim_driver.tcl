# ----------------------------------------------------------------------------
# trim_driver.tcl   Layout of the trim bit level shifter and drivers
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8

# ----------------------------------------------------------------------------
# Sizes of spice/trim_driver.spice
# ----------------------------------------------------------------------------

# Finger width, length and fingers. The kit's generator interleaves the gate
# contacts of any multi-finger device under 0.26 um, whose bottom contacts
# then meet the source drops, so every finger here is a device of its own.
# The NMOS buffers take 4 um fingers and the PMOS 8 and 12 um.
set size {
    XMN1  {1     0.15  1}
    XMN2  {1     0.5   1}
    XMP1  {0.42  1     1}
    XMP2  {0.42  1     1}
    XNT1  {1     0.15  1}
    XNT2  {4     0.15  1}
    XNT3  {4     0.15  3}
    XPT1  {4     0.2   1}
    XPT2  {8     0.2   2}
    XPT3  {12    0.2   5}
    XNB1  {1     0.15  1}
    XNB2  {4     0.15  1}
    XNB3  {4     0.15  3}
    XPB1  {4     0.2   1}
    XPB2  {8     0.2   2}
    XPB3  {12    0.2   5}
}

# drain, gate and source
set nets {
    XMN1  {x    in   vssa}
    XMN2  {y    vdda in}
    XMP1  {x    y    vdda}
    XMP2  {y    x    vdda}
    XNT1  {t1   x    vssa}
    XNT2  {t2   t1   vssa}
    XNT3  {t    t2   vssa}
    XPT1  {t1   x    vdda}
    XPT2  {t2   t1   vdda}
    XPT3  {t    t2   vdda}
    XNB1  {b1   y    vssa}
    XNB2  {b2   b1   vssa}
    XNB3  {tb   b2   vssa}
    XPB1  {b1   y    vdda}
    XPB2  {b2   b1   vdda}
    XPB3  {tb   b2   vdda}
}

# Trunk and channel widths. Squares are counted at 0.125 Ohm on metal1 and
# metal2 and 0.047 on metal3 and metal4, vias not counted. A track of at
# least 0.5 um is metal2 and metal4 over its whole length (0.034 Ohm).
#
#   path                            width um  length um  squares  Ohm
#   t, tb, NMOS drain to the trunk  0.4-1.0   20         28       1.12
#   t, tb, PMOS drain to the trunk  0.4-1.0   17         25       1.01
#   vssa, far ring tap to the pin   1.0       37         37       1.26
#   vdda, far ring tap to the pin   1.0       47         47       1.58
set trunk {
    t    1.0
    tb   1.0
    vssa 1.0
    vdda 1.0
}
set lanes $trunk

set ports  {in t tb vdda vssa}
set probes {}

draw::widths $trunk $lanes

proc w {name} { return [lindex [dict get $::size $name] 0] }
proc l {name} { return [lindex [dict get $::size $name] 1] }
proc nf {name} { return [lindex [dict get $::size $name] 2] }

# Places one row's devices outward from the axis, the left half flipped,
# each finger in a ring of its own with its gate bus at the level given.
proc half {row gen side y devices} {
    set top $y
    set x [expr {$side * 0.3}]
    foreach {name level} $devices {
        set gate [lindex [dict get $::nets $name] 1]
        for {set k 1} {$k <= [nf $name]} {incr k} {
            set finger [expr {[nf $name] > 1 ? "${name}_$k" : $name}]
            set at [expr {$side < 0 ? [list right $x] : [list left $x]}]
            set top [expr {max($top, [draw::fingers $row $finger $gen $at $y [w $name] [l $name] \
                [list $name] [list $name [dict get $::nets $name]] {} [list $gate] \
                level $level flip [expr {$side < 0}]])}]
            set x [expr {$side < 0 ? $draw::dev($finger,x0) - 0.6 : $draw::dev($finger,x1) + 0.6}]
        }
    }
    return $top
}

cellname rename (UNNAMED) trim_driver

# ----------------------------------------------------------------------------
# NMOS row, latch inputs on the axis and output drivers outside
# ----------------------------------------------------------------------------

# The 1 um latch devices and first inverters sit on the axis. Their gate
# buses, in and vdda across the whole row, pass through the bodies of the
# taller drivers outside, whose own buses lie above them.
set y [draw::channel nch 0 {in {t1 b1} {t tb} {t2 b2} {x y} vssa}]
set top [half nch $nfet -1 $y {XMN1 0 XNT1 2 XNT2 1 XNT3 0}]
set top [expr {max($top, [half nch $nfet 1 $y {XMN2 1 XNB1 2 XNB2 1 XNB3 0}])}]

# ----------------------------------------------------------------------------
# PMOS row
# ----------------------------------------------------------------------------

# The latch loads are the shortest devices, so their cross-coupled gates
# pass through the buffers' bodies, above the drain stubs.
set well [expr {$top + 0.5}]
set y [draw::channel pch [expr {$well + 0.3}] {{t1 b1} {t tb} {t2 b2} {x y} vdda}]
set top [half pch $pfet -1 $y {XMP1 0 XPT1 0 XPT2 0 XPT3 0}]
set top [expr {max($top, [half pch $pfet 1 $y {XMP2 1 XPB1 0 XPB2 0 XPB3 0}])}]
draw::rect nwell [expr {-$draw::extent - 0.5}] $well [expr {$draw::extent + 0.5}] [expr {$top + 0.3}]

# ----------------------------------------------------------------------------
# Trunks, ports and output
# ----------------------------------------------------------------------------

draw::wire {{x y} {t2 b2} {t tb} vssa vdda {t1 b1} in} $ports $probes

cif ostyle gdsii
gds write trim_driver.gds
quit -noprompt
