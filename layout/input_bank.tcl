# ----------------------------------------------------------------------------
# input_bank.tcl   Layout of the switched input resistor bank
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

set nlvt  sky130_fd_pr__nfet_01v8_lvt
set rpoly sky130_fd_pr__res_high_po_1p41

# ----------------------------------------------------------------------------
# Sizes of spice/input_bank.spice
# ----------------------------------------------------------------------------

# Segments left to right, with the length, switch and gate of each. The
# groups of one, two and four share the centroid of the row, and the single
# segments of steps 0 and 1 sit half a column either side of it. The end
# dummies take the length of their neighbours.
set columns {
    RD1  82.29  -    -
    XR2  82.29  XS2  en1
    XR4  78.66  XS4  en2
    XR5  78.66  XS5  en2
    XR0  85.2   XS0  vdda
    XR1  84.07  XS1  en0
    XR6  78.66  XS6  en2
    XR7  78.66  XS7  en2
    XR3  82.29  XS3  en1
    RD2  82.29  -    -
}
set width  1.41        ;# segment width
set fet    {4 0.15 8}  ;# switch finger width, length and fingers
set pitch  6.6         ;# one switch with its dummies and ring, and its gap
set gates  {vdda en0 en1 en2}

# Trunk and channel widths. Squares are counted at 0.125 Ohm on metal2,
# 0.047 on metal3 and metal4, and 0.034 on metal2 and metal4 together, vias
# not counted. The in and sum paths carry the signal current of up to eight
# segments, and a common resistance there moves every step's ratio by
# (N - 1) r / 20 kOhm, so each is kept near 1 Ohm.
#
# in   track 2.0 um on metal2 and metal4, 59 um from the far head to the
#      trunk, 29 sq, 1.00 Ohm; stubs 0.4 um on metal3, 8 um, 0.9 Ohm a segment
# sum  buses 1.5 um on metal2 to metal4 through the switches, 48 um, 32 sq,
#      0.63 Ohm, then on metal2 and metal4, 12 um, 8 sq, 0.26 Ohm
set trunk {
    in   2.0
    sum  2.0
    vssa 1.0
}
set lanes {
    in   2.0
}

set ports {in sum en0 en1 en2 vdda vssa}

set draw::sides right
draw::widths $trunk $lanes

cellname rename (UNNAMED) input_bank

# ----------------------------------------------------------------------------
# Segments in one guard ring, centred on one line
# ----------------------------------------------------------------------------

# The segments are generated without rings of their own, so the dummies sit at
# the row's own pitch inside the shared ring. Centring them on one line keeps a
# vertical gradient off the ratios too.
set y [draw::channel input 0 {in vssa}]
set count [expr {[llength $columns] / 4}]
set longest [tcl::mathfunc::max {*}[lmap {name l gate net} $columns {set l}]]
set span [expr {($count - 1) * $pitch + $width}]
set ringw [expr {$span + 2 * 0.48 + 0.17}]
set ringh [expr {$longest - 0.16 + 4.32 + 2 * 0.48 + 0.17}]
set ringy [expr {$y + 0.6}]
set centre [expr {$ringy + $ringh / 2}]

box [draw::q 0]um [draw::q $centre]um [draw::q 0]um [draw::q $centre]um
sky130::guard_ring $ringw $ringh [dict merge $sky130::ruleset [list plus_diff_type psd plus_contact_type psc \
    sub_type psub guard_sub_surround [dict get $sky130::ruleset sub_surround] full_metal 1 viagb 100]]
# the ring's generator also sets the cell's boundary, which would enclose twice the ring
property FIXED_BBOX ""
set draw::extent [expr {max($draw::extent, $ringw / 2 + 0.2)}]
for {set k 0} {$k < $count - 1} {incr k} {
    draw::tap input vssa [expr {($k + 0.5 - ($count - 1) / 2.0) * $pitch}] $ringy ring
}

set k 0
foreach {name l switch gate} $columns {
    set x [expr {($k - ($count - 1) / 2.0) * $pitch}]
    incr k
    set half [expr {$l / 2 - 0.08 + 2.16}]
    box -1000um 0um -1000um 0um
    magic::gencell sky130::$rpoly $name w $width l $l guard 0
    select cell $name
    move to [draw::q [expr {$x - $width / 2}]]um [draw::q [expr {$centre - $half}]]um
    set bottom [list [expr {$centre - $half}] [expr {$centre - $half + 2.16}]]
    set top [list [expr {$centre + $half - 2.16}] [expr {$centre + $half}]]
    draw::pad_head $x {*}$bottom
    draw::pad_head $x {*}$top
    set column($name) [list $x $switch $gate [lindex $top 0]]
    if {$switch eq "-"} {
        draw::tap input vssa $x [expr {[lindex $bottom 0] + 1.08}]
        draw::tap links vssa $x [expr {[lindex $top 0] + 1.08}]
    } else {
        draw::tap input in $x [expr {[lindex $bottom 0] + 1.08}]
    }
}
set y [draw::channel links [expr {$ringy + $ringh + 0.3}] {vssa}]

# ----------------------------------------------------------------------------
# Switches under their segments, drains on the sum bus
# ----------------------------------------------------------------------------

# Each switch has its own dummies, because its sources face out and a shared
# strip would join two segments. The sources rise from the top heads on
# metal3, 1.0 um, up to 9 um, 0.42 Ohm, into the source bus.
lassign $fet sw sl nf
set y [expr {$y + 0.3}]
foreach {name l switch gate} $columns {
    if {$switch eq "-"} { continue }
    lassign $column($name) x - - headb
    set node n[string index $name end]
    set levels [lmap net $gates {expr {$net eq $gate ? $net : "-"}}]
    draw::fingers switches $switch $nlvt $x $y $sw $sl [concat - [lrepeat $nf $switch] -] \
        [list $switch [list sum $gate $node]] [list $node sum] $levels heavy [list $node sum]
    lassign $draw::dev($switch,bus,$node) by bw
    draw::rect metal3 [expr {$x - 0.5}] [expr {$headb + 0.05}] [expr {$x + 0.5}] [expr {$by + $bw / 2}]
}

# ----------------------------------------------------------------------------
# Trunks and ports
# ----------------------------------------------------------------------------

draw::wire {sum in vssa vdda en0 en1 en2} $ports {}

cif ostyle gdsii
gds write input_bank.gds
quit -noprompt
