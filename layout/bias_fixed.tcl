# ----------------------------------------------------------------------------
# bias_fixed.tcl   Layout of the constant-gm bias for the second stages
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

set nfet  sky130_fd_pr__nfet_01v8
set nlvt  sky130_fd_pr__nfet_01v8_lvt
set plvt  sky130_fd_pr__pfet_01v8_lvt
set pfet  sky130_fd_pr__pfet_01v8
set rpoly sky130_fd_pr__res_high_po_1p41

# ----------------------------------------------------------------------------
# Sizes of spice/bias_fixed.spice
# ----------------------------------------------------------------------------

# finger width, length and fingers
set size {
    XM1   {2     1     1}
    XM2   {2     1     4}
    XMC1  {4     0.5   2}
    XMC2  {4     0.5   2}
    XM6   {4     0.5   2}
    XM6A  {1     2     1}
    XMD   {4     0.5   1}
    XM7   {2     1     1}
    XMS1  {1     0.5   1}
    XMS2  {1     0.5   1}
    XM3   {4     2     2}
    XM4   {4     2     2}
    XM5   {4     2     2}
    XO    {4     2     4}
    XMP   {0.42  16    1}
    XMC3  {4     1     2}
    XMC4  {4     1     2}
    XOC   {4     1     4}
    XM8   {1     1     1}
    XR    {1.41  8.98}
}

# Trunk and channel widths. Squares are counted at 0.125 Ohm on metal1 and
# metal2 and 0.047 on metal3 and metal4, vias not counted. A track of at
# least 0.5 um is metal2 and metal4 over its whole length (0.034 Ohm). The
# outputs count from the farthest drain strip, the Rs path from the farthest
# source strip of XM2 through the rs track to XR1 and from XR4 to the pin.
#
#   path                          width um  length um  squares  Ohm
#   vdda, mirror track            2.0       96         48       1.64
#   vssa, cascode track           2.0       94         47       1.60
#   vssa, XM1 through core track  2.0       91         45       1.54
#   rs, stub, track and strap     0.4-1.5   18         23       1.01
#   vssa, XR4 strap and plate     1.5-13    82         8        0.37
#   ib1, stub and track           1.0-2.0   79         41       1.41
#   ib2                           1.0-2.0   72         39       1.37
#   ib3                           1.0-2.0   66         37       1.35
#   ib4                           1.0-2.0   46         28       1.07
#   ib5                           1.0-2.0   40         26       1.04
#   ib6                           1.0-2.0   33         24       1.01
set trunk {
    vssa 2.0
    vdda 2.0
}
set lanes {
    vssa 2.0
    vdda 2.0
    rs   1.5
    ib1  2.0
    ib2  2.0
    ib3  2.0
    ib4  2.0
    ib5  2.0
    ib6  2.0
}

set ports  {ib1 ib2 ib3 ib4 ib5 ib6 vdda vssa}
set probes {rs}

set draw::sides right
draw::widths $trunk $lanes

proc w {name} { return [lindex [dict get $::size $name] 0] }
proc l {name} { return [lindex [dict get $::size $name] 1] }
proc nf {name} { return [lindex [dict get $::size $name] 2] }

# every finger of one device between dummies
proc flanked {name {key ""}} {
    if {$key eq ""} { set key $name }
    return [concat - [lrepeat [nf $key] $name] -]
}

cellname rename (UNNAMED) bias_fixed

# ----------------------------------------------------------------------------
# Source resistor between end dummies
# ----------------------------------------------------------------------------

set rseg [list w [w XR] l [l XR] guard 1 viagb 100]
set y [draw::channel resistor 0 {vssa}]
set top [draw::chain resistor 0 $y $rpoly [list \
    RD2 $rseg {vssa vssa} \
    XR1 $rseg {rs r1} \
    XR2 $rseg {r2 r1} \
    XR3 $rseg {r2 r3} \
    XR4 $rseg {vssa r3} \
    RD1 $rseg {vssa vssa} \
] {vssa}]

# ----------------------------------------------------------------------------
# Constant-gm core, XM1 between the two halves of XM2
# ----------------------------------------------------------------------------

# The core's strips all drop to one channel under it, because four buses do
# not fit inside 2 um fingers. The rs track takes the XR1 head straight
# below the core's axis.
set y [draw::channel core [expr {$top + 0.3}] {rs n1 n2 vssa}]
lassign [lindex [lsort -real -index 1 [draw::layer XR1 xpolycontact]] end] a b c d
set rsx [expr {($a + $c) / 2}]
set rsy [expr {($b + $d) / 2}]
draw::head $rsx $rsy
draw::tap core rs $rsx $rsy
draw::rect metal3 [expr {$rsx - 0.75}] [expr {$b + 0.05}] [expr {$rsx + 0.75}] \
    [expr {$draw::slots(core,rs) + 0.75}]
for {set vy [expr {$b + 0.4}]} {$vy < $d - 0.35} {set vy [expr {$vy + 0.6}]} {
    draw::centred via2 $rsx $vy 0.28 0.28
}
foreach vx [list [expr {$rsx - 0.4}] [expr {$rsx + 0.4}]] {
    draw::centred via2 $vx $draw::slots(core,rs) 0.28 0.28
    draw::centred via3 $vx $draw::slots(core,rs) 0.32 0.32
}

set half [expr {[nf XM2] / 2}]
foreach {name device nets count at} [list \
    XM1  XM1 {n1 vbn vssa} 1     centre \
    XM2a XM2 {n2 vbn rs}   $half left \
    XM2b XM2 {n2 vbn rs}   $half right \
] {
    switch $at {
        centre  { set x $rsx }
        left    { set x [list right [expr {$draw::dev(XM1,x0) - 0.6}]] }
        right   { set x [list left [expr {$draw::dev(XM1,x1) + 0.6}]] }
    }
    set top [draw::fingers core $name $nfet $x $y [w $device] [l $device] \
        [concat - [lrepeat $count $device] -] [list $device $nets] {} {vbn}]
}

# ----------------------------------------------------------------------------
# Cascodes, cascode bias and start-up devices
# ----------------------------------------------------------------------------

# Gate buses sit at ring top plus a level, so rows of unequal width take
# levels that keep each bus clear of the tracks passing over it.
set y [draw::channel cascodes [expr {$top + 0.3}] {n1 n2 vbn vbp vbnc y vbpc x vssa}]
set x 0
foreach {name gen fingers nets gates} [list \
    XMC1 $nlvt [flanked XMC1] {XMC1 {vbn vbnc n1}}  {vbnc - -} \
    XMC2 $nlvt [flanked XMC2] {XMC2 {vbp vbnc n2}}  {vbnc - -} \
    XM6  $nlvt [flanked XM6]  {XM6 {vbnc vbnc y}}   {vbnc - -} \
    XM6A $nlvt [flanked XM6A] {XM6A {y vbnc vssa}}  {vbnc - -} \
    XMD  $nlvt [flanked XMD]  {XMD {x vbnc vssa}}   {vbnc - -} \
    XM7  $nfet [flanked XM7]  {XM7 {vbpc vbn vssa}} {- vbn -} \
    XMS1 $nfet {XMS1}         {XMS1 {vbp x vssa}}   {- x} \
    XMS2 $nfet {XMS2}         {XMS2 {vbpc x vssa}}  {- x} \
] {
    set top [expr {max($top, [draw::fingers cascodes $name $gen [list left $x] $y [w $name] [l $name] \
        $fingers $nets {} $gates])}]
    set x [expr {$draw::dev($name,x1) + 0.6}]
}

# ----------------------------------------------------------------------------
# PMOS mirror, each output split about the core's pair in the middle
# ----------------------------------------------------------------------------

# Two fingers a drain strip. The outputs take four fingers each, half on
# either side of the centre, so every output shares the centroid of XM3,
# XM4 and XM5.
set outputs {XO1 XO2 XO3 XO4 XO5 XO6}
set order [concat $outputs {XM3 XM5 XM4} [lreverse $outputs]]
set mirror {}
set owners -
foreach name $order {
    set drain [dict get {XO1 o1 XO2 o2 XO3 o3 XO4 o4 XO5 o5 XO6 o6 XM3 p3 XM5 vbnc XM4 p4} $name]
    dict set mirror $name [list $drain vbp vdda]
    lappend owners $name $name
}
lappend owners -

set well [expr {$top + 0.8}]
set y [draw::channel mirror [expr {$well + 0.4}] {o1 o2 o3 p3 vbnc p4 o4 o5 o6 vbp x vdda}]
set top [draw::fingers mirror mirror $plvt [list left 0] $y [w XO] [l XO] $owners $mirror {} {vbp -}]
set top [draw::fingers mirror XMP $pfet [list left [expr {$draw::dev(mirror,x1) + 0.6}]] $y [w XMP] [l XMP] \
    {XMP} {XMP {x vssa vdda}} {} {- vssa} first d]
set top [expr {max($top, $draw::dev(mirror,top))}]

# ----------------------------------------------------------------------------
# PMOS cascodes
# ----------------------------------------------------------------------------

# The row is placed right to left from the mirror's right end, so the
# outputs' tracks to their trunks stay short, and ib1, whose cascode is
# farthest from the trunks, takes the top slot with the shortest stubs.
set y [draw::channel pcascodes [expr {$top + 0.3}] \
    {vdda o1 o2 o3 p3 p4 o4 o5 o6 vbp vbn vbpc ib6 ib5 ib4 ib3 ib2 ib1}]
set x $draw::dev(XMP,x1)
set top [expr {max($top, [draw::fingers pcascodes XM8 $plvt [list right $x] $y [w XM8] [l XM8] {XM8} \
    {XM8 {vbpc vbpc vdda}} {} {vbpc} first d])}]
set x [expr {$draw::dev(XM8,x0) - 0.6}]
foreach {name key drain source} {
    XOC6 XOC  ib6 o6
    XOC5 XOC  ib5 o5
    XOC4 XOC  ib4 o4
    XMC4 XMC4 vbn p4
    XMC3 XMC3 vbp p3
    XOC3 XOC  ib3 o3
    XOC2 XOC  ib2 o2
    XOC1 XOC  ib1 o1
} {
    set top [expr {max($top, [draw::fingers pcascodes $name $plvt [list right $x] $y [w $key] [l $key] \
        [flanked $name $key] [list $name [list $drain vbpc $source]] {} {vbpc}])}]
    set x [expr {$draw::dev($name,x0) - 0.6}]
}

draw::rect nwell -0.5 $well [expr {$draw::extent + 0.5}] [expr {$top + 0.3}]

# ----------------------------------------------------------------------------
# Trunks, ports and output
# ----------------------------------------------------------------------------

draw::wire {vssa vdda ib1 ib2 ib3 ib4 ib5 ib6 rs n1 n2 vbn vbp vbnc vbpc x y
            o1 o2 o3 p3 p4 o4 o5 o6} $ports $probes

# The far end of the resistor falls from the RD1 head on a 1.5 um metal3
# strap onto a metal4 plate under the free area right of the chain, which
# meets the vssa trunk.
lassign $draw::dev(RD1,top) hx hy hb hd
set plate0 [expr {$draw::slots(resistor,vssa) - 1.0}]
set plate1 [expr {$hb - 1.0}]
lassign [dict get $draw::trunkx vssa] trunkx
draw::rect metal3 [expr {$hx - 0.75}] $plate0 [expr {$hx + 0.75}] [expr {$hd - 0.05}]
draw::rect metal4 [expr {$hx - 0.75}] $plate0 [expr {$trunkx + 1.0}] $plate1
# vias start above the track, whose own vias fill its width
for {set vy [expr {$plate0 + 2.4}]} {$vy < $plate1 - 0.3} {set vy [expr {$vy + 0.8}]} {
    foreach vx [list [expr {$hx - 0.4}] [expr {$hx + 0.4}] [expr {$trunkx - 0.4}] [expr {$trunkx + 0.4}]] {
        draw::centred via3 $vx $vy 0.32 0.32
    }
}
for {set vy [expr {$hb + 0.4}]} {$vy < $hd - 0.35} {set vy [expr {$vy + 0.6}]} {
    draw::centred via2 $hx $vy 0.28 0.28
}

# output stubs widened to 1.0 um between the cascodes' drains and their tracks
foreach net {ib1 ib2 ib3 ib4 ib5 ib6} {
    set sy $draw::slots(pcascodes,$net)
    foreach tap $draw::taps(pcascodes,$net) {
        lassign $tap tx ty
        draw::rect metal3 [expr {$tx - 0.5}] [expr {$sy - 0.2}] [expr {$tx + 0.5}] [expr {$ty + 0.2}]
    }
}

cif ostyle gdsii
gds write bias_fixed.gds
quit -noprompt
