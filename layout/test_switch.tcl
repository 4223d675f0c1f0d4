# ----------------------------------------------------------------------------
# test_switch.tcl   Layout of the test tone resistors and switches
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

set nfet  sky130_fd_pr__nfet_01v8
set nlvt  sky130_fd_pr__nfet_01v8_lvt
set pfet  sky130_fd_pr__pfet_01v8
set rpoly sky130_fd_pr__res_high_po_1p41

# ----------------------------------------------------------------------------
# Sizes of spice/test_switch.spice
# ----------------------------------------------------------------------------

# finger width, length and fingers
set size {
    XRP   {1.41  85.63  1}
    XN1P  {8     0.25   20}
    XN2P  {8     0.25   20}
    XP1P  {5     0.25   4}
    XP2P  {5     0.25   4}
    XHP   {1     0.15   1}
}

# The tone current is 45 uA at most, in series with 20 kOhm, so its buses
# stay on metal2 alone, where the straps of the inner nodes can cross them.
# Squares are counted at 0.125 Ohm on metal2 and 0.047 on metal3.
#
# sum_p   bus 1.5 um, 24 um from the inner drain to the trunk, 16 sq, 2.0 Ohm
# innerp  strap 0.4 um on metal3, 4 um from the links track, 10 sq, 0.5 Ohm
set trunk {
    tst_p 1.0
    tst_n 1.0
    sum_p 1.0
    sum_n 1.0
    vssa  1.0
    vdda  1.0
}

set ports  {tst_p tst_n sum_p sum_n en enb vdda vssa}
set probes {innerp innern midp midn}

draw::widths $trunk

proc w {name} { return [lindex [dict get $::size $name] 0] }
proc l {name} { return [lindex [dict get $::size $name] 1] }
proc nf {name} { return [lindex [dict get $::size $name] 2] }

# Pairs of fingers of the two halves of a switch, alternating and mirrored
# about the array's centre, between dummies. Both halves share the middle
# node's strips.
proc halves {outer inner} {
    set half {}
    for {set k 0} {$k < [nf $outer] / 2} {incr k} { lappend half [expr {$k % 2 ? $inner : $outer}] }
    set list -
    foreach owner [concat $half [lreverse $half]] { lappend list $owner $owner }
    lappend list -
    foreach name [list $outer $inner] {
        set drawn [llength [lsearch -all -exact $list $name]]
        if {$drawn != [nf $name]} { error "$name drawn with $drawn fingers" }
    }
    return $list
}

# metal2 bus to a metal3 strap
proc land {x y} {
    draw::centred via2   $x $y 0.28 0.28
    draw::centred metal3 $x $y 0.40 0.50
}

# A holder's two strips are one gate pitch apart, too close for two stubs
# side by side, so the middle node's stub leaves 0.7 um outboard on metal2
# from the top of its strip, and the vdda stub from the bottom of the other.
proc holder {name x y flip middle} {
    draw::place $name $::nfet $x $y [list w [w XHP] l [l XHP] nf 1 guard 1 topc 1 botc 0 viagb 100] $flip
    set ring [lindex [lsort -real -index 1 [draw::layer $name metal1]] 0]
    draw::tap links vssa [expr {[lindex $ring 0] + 0.3}] [expr {([lindex $ring 1] + [lindex $ring 3]) / 2}] ring
    lassign [draw::layer $name ndiffc] one two
    set sb [lindex $one 1]
    set st [lindex $one 3]
    set xs [list [expr {([lindex $one 0] + [lindex $one 2]) / 2}] [expr {([lindex $two 0] + [lindex $two 2]) / 2}]]
    if {$flip} { set xs [lreverse $xs] }
    lassign $xs source drain
    set out [expr {$flip ? 0.7 : -0.7}]

    set sy [expr {$st - 0.14}]
    draw::centred via1   $source $sy 0.26 0.26
    draw::centred metal1 $source $sy 0.26 0.40
    draw::rect    metal2 [expr {min($source, $source + $out) - 0.2}] [expr {$sy - 0.14}] \
        [expr {max($source, $source + $out) + 0.2}] [expr {$sy + 0.14}]
    draw::centred via2   [expr {$source + $out}] $sy 0.28 0.28
    draw::centred metal3 [expr {$source + $out}] $sy 0.40 0.40
    draw::tap links $middle [expr {$source + $out}] $sy
    draw::stack $drain [expr {$sb + 0.14}]
    draw::tap links vdda $drain [expr {$sb + 0.14}]

    lassign [lindex [draw::layer $name polycont] 0] a b c d
    set ::gatex($name) [list [expr {($a + $c) / 2}] [expr {($b + $d) / 2}]]
}

cellname rename (UNNAMED) test_switch

# ----------------------------------------------------------------------------
# Test resistors between end dummies, in one ring
# ----------------------------------------------------------------------------

set y [draw::channel tests 0 {{tst_p tst_n} vssa}]
draw::place resistors $rpoly 0 [expr {$y + 0.3}] [list w [w XRP] l [l XRP] nx 4 guard 1 viagb 100]
set ring [lindex [lsort -real -index 1 [draw::layer resistors metal1]] 0]
set ringy [expr {([lindex $ring 1] + [lindex $ring 3]) / 2}]
draw::tap tests vssa [expr {$draw::dev(resistors,x0) + 0.3}] $ringy ring
draw::tap tests vssa [expr {$draw::dev(resistors,x1) - 0.3}] $ringy ring

set heads [lsort -real -index 0 [draw::layer resistors xpolycontact]]
foreach {low high} $heads nets {{vssa vssa} {tst_p innerp} {tst_n innern} {vssa vssa}} {
    lassign $nets bottom top
    lassign [lsort -real -index 1 [list $low $high]] low high
    set x [expr {([lindex $low 0] + [lindex $low 2]) / 2}]
    draw::pad_head $x [lindex $low 1] [lindex $low 3]
    draw::pad_head $x [lindex $high 1] [lindex $high 3]
    draw::tap tests $bottom $x [expr {([lindex $low 1] + [lindex $low 3]) / 2}]
    draw::tap links $top $x [expr {([lindex $high 1] + [lindex $high 3]) / 2}]
}
set y [draw::channel links [expr {$draw::dev(resistors,y1) + 0.3}] {vssa {innerp innern} {midp midn} vdda}]

# ----------------------------------------------------------------------------
# NMOS halves, with the holders between them on the axis
# ----------------------------------------------------------------------------

# The holders are raised so that their rings end level with the switches',
# and their gate rises one level above the switches' own gate bus.
set y [expr {$y + 0.3}]
set hold [expr {$y + [w XN1P] - [w XHP]}]
holder XHP {right -0.8} $hold 0 midp
holder XHN {left 0.8} $hold 1 midn

# The finger lists are symmetric, so the n halves are drawn unflipped.
# Flipped, the right dummy's lower gate contact would fall on the line that
# joins the lower contacts of these short gates, and the gate line of every
# half rises right of its ring either way.
set fingers [halves XN1P XN2P]
draw::fingers switches XNP $nlvt [list right [expr {$draw::dev(XHP,x0) - 1.5}]] $y [w XN1P] [l XN1P] $fingers \
    {XN1P {innerp en midp} XN2P {sum_p en midp}} {innerp midp sum_p} {en}
set top [draw::fingers switches XNN $nlvt [list left [expr {$draw::dev(XHN,x1) + 1.5}]] $y [w XN1P] [l XN1P] \
    [string map {1P 1N 2P 2N} $fingers] {XN1N {innern en midn} XN2N {sum_n en midn}} {innern midn sum_n} {en}]
foreach name {XHP XHN} {
    lassign $gatex($name) px py
    draw::rect metal1 [expr {$px - 0.13}] [expr {$py - 0.115}] [expr {$px + 0.13}] [expr {$top + 0.2}]
    draw::centred via1 $px $top 0.26 0.26
    draw::track holders enb $top [expr {$px - 0.2}] [expr {$px + 0.2}]
}
set top [expr {$top + 0.6}]

# ----------------------------------------------------------------------------
# PMOS halves over the NMOS halves
# ----------------------------------------------------------------------------

set well [expr {$top + 0.5}]
set y [expr {$well + 1.0}]
set centre [expr {($draw::dev(XNP,x0) + $draw::dev(XNP,x1)) / 2}]
set fingers [halves XP1P XP2P]
draw::fingers pmos XPP $pfet $centre $y [w XP1P] [l XP1P] $fingers \
    {XP1P {innerp enb midp} XP2P {sum_p enb midp}} {innerp midp sum_p} {enb}
set top [draw::fingers pmos XPN $pfet [expr {-$centre}] $y [w XP1P] [l XP1P] [string map {1P 1N 2P 2N} $fingers] \
    {XP1N {innern enb midn} XP2N {sum_n enb midn}} {innern midn sum_n} {enb}]
draw::rect nwell [expr {$draw::dev(XPP,x0) - 0.5}] $well [expr {$draw::dev(XPN,x1) + 0.5}] [expr {$top + 0.3}]

# The inner and middle nodes rise on metal3 from their links tracks through
# the NMOS buses into the PMOS buses, 0.4 um straps 2 um apart, mirrored.
foreach {net side} {innerp -1 midp -1 innern 1 midn 1} {
    set nmos [expr {$side < 0 ? "XNP" : "XNN"}]
    set pmos [expr {$side < 0 ? "XPP" : "XPN"}]
    set x [expr {$side * (abs($centre) + ([string match inner* $net] ? -1.0 : 1.0))}]
    set by [lindex $draw::dev($pmos,bus,$net) 0]
    land $x [lindex $draw::dev($nmos,bus,$net) 0]
    land $x $by
    draw::tap links $net $x $by
}

# ----------------------------------------------------------------------------
# Trunks, ports and probes
# ----------------------------------------------------------------------------

draw::wire {{tst_p tst_n} {sum_p sum_n} vssa vdda en enb} $ports {} {innerp innern midp midn}

foreach net $probes {
    set x [expr {([string index $net end] eq "p" ? -1 : 1) * (abs($centre) + ([string match inner* $net] ? -1.0 : 1.0))}]
    set y $draw::slots(links,$net)
    box [draw::q [expr {$x - 0.2}]]um [draw::q [expr {$y - 0.15}]]um [draw::q [expr {$x + 0.2}]]um [draw::q [expr {$y + 0.15}]]um
    label $net c metal2
}

cif ostyle gdsii
gds write test_switch.gds
quit -noprompt
