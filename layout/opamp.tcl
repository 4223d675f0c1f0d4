# ----------------------------------------------------------------------------
# opamp.tcl   Layout of the two-stage fully differential op-amp
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

set nfet  sky130_fd_pr__nfet_01v8
set nlvt  sky130_fd_pr__nfet_01v8_lvt
set plvt  sky130_fd_pr__pfet_01v8_lvt
set rpoly sky130_fd_pr__res_high_po_1p41
set rwide sky130_fd_pr__res_high_po_5p73
set mim   sky130_fd_pr__cap_mim_m3_1

# ----------------------------------------------------------------------------
# Sizes of spice/opamp.spice
# ----------------------------------------------------------------------------

# finger width, length and fingers
set size {
    XMbt   {8     0.5   1}
    XMbf   {4     1     1}
    XM0    {8     0.5   16}
    XM1    {4     0.5   8}
    XM2    {4     0.5   8}
    XM3    {5     0.5   20}
    XM4    {5     0.5   20}
    XM5    {4     0.35  24}
    XM6    {4     0.35  24}
    XM7    {5     1     28}
    XM8    {5     1     28}
    XMcta  {8     0.5   8}
    XMctb  {8     0.5   8}
    XMc1   {4     0.5   4}
    XMc2   {4     0.5   4}
    XMcr   {5     0.5   20}
    XMcm   {5     0.5   20}
    XMsd   {1     0.5   1}
    XMsp   {0.42  8     1}
    XMkn   {1     0.15  1}
    XMkp   {1     0.15  1}
    Rz     {1.41  4}
    Rdeg   {1.41  14}
    Rs     {5.73  14}
    Cc     {16.8  16.8}
}

# Trunk widths. A heavy bus is metal2, metal3 and metal4 over its array
# (0.020 Ohm a square from 0.125 on metal2 and 0.047 on metal3 and metal4) and
# metal2 and metal4 from there to its trunk (0.034), and each trunk is the pin.
# The squares beside each array run from the farthest strip to the trunk,
# vias not counted.
set trunk {
    outp 2.0
    outn 2.0
    vssa 2.0
    vdda 2.0
    tail 1.0
}

set ports  {inp inn outp outn ncm vcm ibt ibf vdda vssa}
set probes {tail xn xp}

draw::widths $trunk

proc w {name} { return [lindex [dict get $::size $name] 0] }
proc l {name} { return [lindex [dict get $::size $name] 1] }
proc nf {name} { return [lindex [dict get $::size $name] 2] }

# every finger of one device, alone or between dummies
proc every {name} { return [lrepeat [nf $name] $name] }
proc flanked {name} { return [concat - [every $name] -] }

# Two fingers a drain strip, in the order of the strips' owners, between
# dummies. A device's fingers come from the table.
proc fingers {owners} {
    set list -
    foreach owner $owners { lappend list $owner $owner }
    lappend list -
    foreach name [lsort -unique $owners] {
        set drawn [expr {2 * [llength [lsearch -all -exact $owners $name]]}]
        if {$drawn != [lindex [dict get $::size $name] 2]} { error "$name drawn with $drawn fingers" }
    }
    return $list
}

# alternate drain strips, mirrored about the axis with the two devices swapped
proc interleave {left right} {
    set owners {}
    for {set k 0} {$k < [lindex [dict get $::size $left] 2]} {incr k} {
        lappend owners [expr {$k % 2 ? $right : $left}]
    }
    return [fingers $owners]
}

proc res {name} { return [list w [w $name] l [l $name] guard 1 viagb 100] }

cellname rename (UNNAMED) opamp

# ----------------------------------------------------------------------------
# Tuned mirror: reference diode on the axis, then tail and CMFB tails
# ----------------------------------------------------------------------------

# vssa 1.5 um, 0.6 um and 29 um, 1 and 19 sq, 0.67 Ohm
set y 0
set y [draw::fingers bt XMbt $nfet 0 $y [w XMbt] [l XMbt] [flanked XMbt] \
    {XMbt {ibt ibt vssa}} {vssa ibt} {ibt} heavy {vssa}]

# vssa 0.66 um, 13.1 um and 15.6 um, 20 and 24 sq, 1.22 Ohm
# XM0's drain strips around the CMFB tails' in each half, the halves mirrored
# with XMcta and XMctb swapped
set outer [expr {([nf XM0] / 4 + 1) / 2}]
set half [concat [lrepeat $outer XM0] [lrepeat [expr {[nf XMcta] / 4}] XMcta XMctb] \
    [lrepeat [expr {[nf XM0] / 4 - $outer}] XM0]]
set owners [concat $half [string map {XMcta XMctb XMctb XMcta} [lreverse $half]]]
set y [draw::fingers tails tails $nfet 0 [expr {$y + 0.5}] [w XM0] [l XM0] [fingers $owners] \
    {XM0 {tail ibt vssa} XMcta {ctr ibt vssa} XMctb {cts ibt vssa}} \
    {vssa ctr cts vssa tail} {ibt} heavy {vssa tail}]
set tails [lindex $draw::dev(tails,bus,tail) 0]

# ----------------------------------------------------------------------------
# Input pair
# ----------------------------------------------------------------------------

set y [draw::fingers pair pair $nlvt 0 [expr {$y + 0.5}] [w XM1] [l XM1] [interleave XM1 XM2] \
    {XM1 {xn inp tail} XM2 {xp inn tail}} {tail xn xp tail} {vssa inp inn vssa} heavy {tail}]

# The tail current rises on metal3 from the top bus of the tails to the bottom
# bus of the pair, over the ibt and vssa tracks between them. tail 0.66 and
# 1.15 um buses, nine 0.8 by 3.9 um straps, under 0.2 Ohm.
lassign $draw::dev(pair,bus,tail) pair width x0 x1
set count [expr {int((min(-$x0, $x1) - 0.5) / 1.6)}]
for {set k -$count} {$k <= $count} {incr k} {
    draw::centred metal3 [expr {$k * 1.6}] [expr {($tails + $pair) / 2}] 0.8 [expr {$pair - $tails}]
}

# ----------------------------------------------------------------------------
# Kick devices and their detector
# ----------------------------------------------------------------------------

set y [draw::channel kick [expr {$y + 0.3}] {vssa {xn xp}}]
draw::fingers kick XMkn $nfet -1.5 $y [w XMkn] [l XMkn] [every XMkn] {XMkn {xn kick vssa}} {} {kick} first d
set y [draw::fingers kick XMkp $nfet 1.5 $y [w XMkp] [l XMkp] [every XMkp] {XMkp {xp kick vssa}} {} {kick} first d flip 1]

set y [draw::channel detector [expr {$y + 0.3}] {vssa kick}]
set y [draw::fingers detector XMsd $nfet 0 $y [w XMsd] [l XMsd] [every XMsd] {XMsd {kick ncm vssa}} {} {ncm} first d]

# ----------------------------------------------------------------------------
# CMFB pair, mirrored
# ----------------------------------------------------------------------------

set y [draw::channel cmfb [expr {$y + 0.3}] {vssa {ctr cts} cref cmfb}]
draw::fingers cmfb XMc1 $nlvt {right -0.6} $y [w XMc1] [l XMc1] [flanked XMc1] {XMc1 {cref vcm ctr}} {} {vcm}
set y [draw::fingers cmfb XMc2 $nlvt {left 0.6} $y [w XMc2] [l XMc2] [flanked XMc2] {XMc2 {cmfb ncm cts}} {} {ncm} \
    flip 1 level 1]

# ----------------------------------------------------------------------------
# Degeneration and nulling resistors
# ----------------------------------------------------------------------------

proc resistors {channel y left right {gen ""}} {
    if {$gen eq ""} { set gen $::rpoly }
    set top $y
    foreach {side entries} [list -1 $left 1 $right] {
        set x [expr {$side * 0.3}]
        foreach {name size nets} $entries {
            set at [expr {$side < 0 ? [list right $x] : [list left $x]}]
            set top [expr {max($top, [draw::res $channel $name $gen $at $y [res $size] $nets $side])}]
            set x [expr {$side < 0 ? $draw::dev($name,x0) - 0.6 : $draw::dev($name,x1) + 0.6}]
        }
    }
    return $top
}

set y [draw::channel degeneration [expr {$y + 0.3}] {vssa {ctr cts} dg1}]
set y [resistors degeneration $y \
    {XRdega Rdeg {dg1 ctr} RD1 Rdeg {vssa vssa}} \
    {XRdegb Rdeg {dg1 cts} RD2 Rdeg {vssa vssa}}]

set y [draw::channel nulling [expr {$y + 0.3}] {vssa {xn xp} {zp zn}}]
set y [resistors nulling $y \
    {XRzp Rz {xn zp} RD3 Rz {vssa vssa}} \
    {XRzn Rz {xp zn} RD4 Rz {vssa vssa}}]

# ----------------------------------------------------------------------------
# Second-stage sinks around their reference diode
# ----------------------------------------------------------------------------

# vssa 1.5 um, 0.8 um and 29 um, 1 and 19 sq, 0.67 Ohm
set y [draw::fingers bf XMbf $nfet 0 [expr {$y + 0.8}] [w XMbf] [l XMbf] [flanked XMbf] \
    {XMbf {ibf ibf vssa}} {vssa ibf} {ibf} heavy {vssa}]

# outp, outn 0.97 um, 63.6 um and 4.1 um, 66 and 4 sq, 1.46 Ohm
# vssa       0.97 um, 37.7 um and 3.9 um, 39 and 4 sq, 0.92 Ohm
set y [draw::fingers sinks sinks $nfet 0 [expr {$y + 0.5}] [w XM7] [l XM7] [interleave XM7 XM8] \
    {XM7 {outp ibf vssa} XM8 {outn ibf vssa}} {vssa outp outn vssa} {ibf} heavy {vssa outp outn}]

# ----------------------------------------------------------------------------
# Second-stage drivers, first-stage loads and CMFB loads in one n-well
# ----------------------------------------------------------------------------

# outp, outn 0.72 um, 26.9 um and 16.5 um, 37 and 23 sq, 1.52 Ohm, and the
#            trunk 2.0 um metal3, 9 um between sinks and drivers, 0.21 Ohm
# vdda       0.72 um, 16.3 um and 20.0 um, 23 and 28 sq, 1.41 Ohm
set well [expr {$y + 1.0}]
set y [draw::fingers drivers drivers $plvt 0 [expr {$well + 1.0}] [w XM5] [l XM5] [interleave XM5 XM6] \
    {XM5 {outp xn vdda} XM6 {outn xp vdda}} {vdda outp outn vdda} {vdda xn xp vdda} heavy {vdda outp outn}]

# The degenerated loads and CMFB diodes each have a source of their own, so
# they stand in mirrored arrays side by side rather than interleaved.
set top [draw::fingers loads XM3 $plvt {right -0.6} [expr {$y + 0.5}] [w XM3] [l XM3] [flanked XM3] \
    {XM3 {xn cmfb sn}} {sn xn} {cmfb} heavy {sn}]
set y [expr {max($top, [draw::fingers loads XM4 $plvt {left 0.6} [expr {$y + 0.5}] [w XM4] [l XM4] [flanked XM4] \
    {XM4 {xp cmfb sp}} {sp xp} {cmfb} heavy {sp} flip 1])}]

set top [draw::fingers cmfbloads XMcr $plvt {right -0.6} [expr {$y + 0.5}] [w XMcr] [l XMcr] [flanked XMcr] \
    {XMcr {cref cref sr}} {sr cref} {cref} heavy {sr}]
set y [expr {max($top, [draw::fingers cmfbloads XMcm $plvt {left 0.6} [expr {$y + 0.5}] [w XMcm] [l XMcm] [flanked XMcm] \
    {XMcm {cmfb cmfb sm}} {sm cmfb} {cmfb} heavy {sm} flip 1 level 1])}]

set y [draw::channel pullup [expr {$y + 0.3}] {vdda kick}]
set y [draw::fingers pullup XMsp $plvt 0 $y [w XMsp] [l XMsp] [every XMsp] {XMsp {kick cref vdda}} {} {cref} first d]

draw::rect nwell [expr {-$draw::extent - 0.5}] $well [expr {$draw::extent + 0.5}] [expr {$y + 0.3}]

# ----------------------------------------------------------------------------
# Source degeneration of the loads and CMFB diodes
# ----------------------------------------------------------------------------

set y [draw::channel loadres [expr {$y + 1.5}] {vssa vdda {sn sp} {sr sm}}]
set y [resistors loadres $y \
    {XRsn Rs {vdda sn} XRsr Rs {vdda sr} RD5 Rs {vssa vssa}} \
    {XRsp Rs {vdda sp} XRsm Rs {vdda sm} RD6 Rs {vssa vssa}} $rwide]

# ----------------------------------------------------------------------------
# Miller capacitors
# ----------------------------------------------------------------------------

set cap [list w [w Cc] l [l Cc]]
set y [draw::channel miller [expr {$y + 1.5}] {{outp outn} {zp zn}}]
draw::cap miller XCcp $mim [list right -4] $y $cap {outp zp} 0
draw::cap miller XCcn $mim [list left 4] $y $cap {outn zn} 1

# ----------------------------------------------------------------------------
# Trunks, ports and output
# ----------------------------------------------------------------------------

draw::wire {{outp outn} vssa vdda {cref cmfb} tail {xn xp} {inp inn} {zp zn} {ctr cts} {sn sp} {sr sm} kick ncm vcm ibt ibf} \
    $ports $probes

cif ostyle gdsii
gds write opamp.gds
quit -noprompt
