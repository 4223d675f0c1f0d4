# ----------------------------------------------------------------------------
# bias_tuned.tcl   Layout of the code-tuned constant-gm bias
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

set nfet  sky130_fd_pr__nfet_01v8
set nlvt  sky130_fd_pr__nfet_01v8_lvt
set plvt  sky130_fd_pr__pfet_01v8_lvt
set pfet  sky130_fd_pr__pfet_01v8
set rpoly sky130_fd_pr__res_high_po_1p41

set rseg  {w 1.41 l 3.58 guard 1 viagb 100}

# Trunk and channel widths of the supplies. Squares are counted at 0.125 Ohm
# on metal1 and metal2 and 0.047 on metal3 and metal4, vias not counted. The Rs
# path at code 0 is 1.97 Ohm from the sources of XM2 to the vssa pin, and
# 1.71 Ohm at code 31, as itemised beside each part:
#
#   part                        code 0   code 31
#   rs bus and strap            0.35     0.35
#   straps f1 to f7 and s4      0.38     0.38
#   s4 drop into XS4            0.18
#   switch buses s4 to s0       0.87
#   XS0 to the vssa trunk       0.19
#   straps r4a to s0                     0.47
#   vssa heads to the trunk              0.51
set trunk {
    vssa 2.0
    vdda 2.0
}
# vdda 2.0 um, 84 um, 42 sq, 1.43 Ohm from the mirror's far end
# vssa 2.0 um, 67 um, 34 sq, 1.14 Ohm from the cascode row's far source
set lanes {
    vssa 2.0
    vdda 2.0
}

set ports  {ib1 ib2 ib3 ib4 ib5 ib6 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vdda vssa}
set probes {rs}

set draw::sides right
draw::widths $trunk $lanes {resistor,vssa}

cellname rename (UNNAMED) bias_tuned

# ----------------------------------------------------------------------------
# Code switches, each node on one bus through the row
# ----------------------------------------------------------------------------

# Each switch sits under a head of the resistor node it shorts, whose bus is
# the top one over that switch. Buses 1.37 um on metal2 to metal4, 12.3 um
# from switch to switch, 9 sq and 0.2 Ohm centre to centre.
set nodes {vssa s0 s1 s2 s3 s4}
set gates {tb4 tb3 tb2 tb1 tb0}
foreach {name drain source x} {
    XS4 s4 s3   20.0
    XS3 s3 s2   32.3
    XS2 s2 s1   44.6
    XS1 s1 s0   56.9
    XS0 s0 vssa 69.2
} {
    set bit [string index $name end]
    set buses [lmap net $nodes {expr {$net in [list $drain $source] ? $net : "-"}}]
    set levels [lmap net $gates {expr {$net eq "tb$bit" ? $net : "-"}}]
    set top [draw::fingers switches $name $nfet [list left $x] 0 10 0.15 [concat - [lrepeat 20 $name] -] \
        [list $name [list $drain tb$bit $source]] $buses $levels heavy $nodes]
}

# ----------------------------------------------------------------------------
# Source resistor, chained in order from rs on the left to vssa on the right
# ----------------------------------------------------------------------------

set y [draw::channel resistor [expr {$top + 0.3}] {vssa}]
set top [draw::chain resistor 0 $y $rpoly [list \
    RD2  $rseg {vssa vssa} \
    XRF1 $rseg {rs f1} \
    XRF2 $rseg {f2 f1} \
    XRF3 $rseg {f2 f3} \
    XRF4 $rseg {f4 f3} \
    XRF5 $rseg {f4 f5} \
    XRF6 $rseg {f6 f5} \
    XRF7 $rseg {f6 f7} \
    XRF8 $rseg {s4 f7} \
    XRF9 $rseg {s4 f7} \
    XR4A $rseg {s4 r4a} \
    XR4B $rseg {r4b r4a} \
    XR4C $rseg {r4b r4c} \
    XR4D $rseg {s3 r4c} \
    XR3A $rseg {s3 r3a} \
    XR3B $rseg {s2 r3a} \
    XR2A $rseg {s2 s1} \
    XR1A $rseg {s0 s1} \
    XR1B $rseg {s0 s1} \
    XR0A $rseg {s0 vssa} \
    XR0B $rseg {s0 vssa} \
    XR0C $rseg {s0 vssa} \
    XR0D $rseg {s0 vssa} \
    RD1  $rseg {vssa vssa} \
] {vssa} {f7 r4c r3a vssa}]

# Each node falls on metal3 and metal4 from one head straight into its
# switch's top bus, across the vssa channel and the gate buses, so that
# channel's track stays off metal4 until the last drop. Drops 2.0 um, 15 um,
# 7.5 sq, 0.18 Ohm. Straps between heads 2.06 um by 3.14 um, 1.5 sq, 0.041
# Ohm on metal1 to metal3 and 0.095 Ohm on the thin nets.
foreach {name level net switch} {
    XRF8 top    s4 XS4
    XR4D top    s3 XS3
    XR3B top    s2 XS2
    XR1B bottom s1 XS1
    XR0D top    s0 XS0
} {
    lassign $draw::dev($name,$level) hx hy b d
    lassign $draw::dev($switch,bus,$net) by bw
    foreach vy [list [expr {$b + 0.4}] [expr {$hy}] [expr {$d - 0.4}]] {
        draw::head $hx $vy
        draw::centred via3 $hx $vy 0.32 0.32
    }
    foreach layer {metal3 metal4} {
        draw::rect $layer [expr {$hx - 1.0}] [expr {$by - $bw / 2}] [expr {$hx + 1.0}] [expr {$d - 0.2}]
    }
}

# ----------------------------------------------------------------------------
# Constant-gm core, XM1 between the two halves of the 16 units of XM2
# ----------------------------------------------------------------------------

# The core is centred over the rs head of XRF1, which rises to the rs bus.
# rs bus 0.72 um, 8.3 um and 1.7 um, 12 and 2 sq, 0.31 Ohm, strap 2.0 um on
# metal3 and metal4, 3.2 um, 0.04 Ohm.
lassign [lindex [lsort -real -index 1 [draw::layer XRF1 xpolycontact]] end] a b c d
set rsx [expr {($a + $c) / 2}]
set y [expr {$top + 0.8}]
set slots {rs n2 vssa n1}
foreach {name device nets units at} {
    XM1  XM1 {n1 vbn vssa} 1 centre
    XM2a XM2 {n2 vbn rs}   8 left
    XM2b XM2 {n2 vbn rs}   8 right
} {
    switch $at {
        centre  { set x $rsx }
        left    { set x [list right [expr {$draw::dev(XM1,x0) - 0.6}]] }
        right   { set x [list left [expr {$draw::dev(XM1,x1) + 0.6}]] }
    }
    set buses [lmap net $slots {expr {$net in $nets ? $net : "-"}}]
    set sources($device) [lindex $nets 2]
    set top [draw::fingers core $name $nlvt $x $y 4 0.5 [concat - [lrepeat $units $device] -] \
        [list $device $nets] $buses {vbn} heavy {rs vssa}]
}
set rsy [lindex $draw::dev(XM2a,bus,rs) 0]
foreach hy [list [expr {$b + 0.4}] [expr {($b + $d) / 2}] [expr {$d - 0.4}]] {
    draw::head $rsx $hy
    draw::centred via3 $rsx $hy 0.32 0.32
}
draw::rect metal3 [expr {$rsx - 1.0}] [expr {$b + 0.2}] [expr {$rsx + 1.0}] [expr {$rsy + 0.3}]
draw::rect metal4 [expr {$rsx - 1.0}] [expr {$b + 0.2}] [expr {$rsx + 1.0}] [expr {$rsy + 0.3}]
foreach vx [list [expr {$rsx - 0.5}] [expr {$rsx + 0.5}]] {
    draw::centred via2 $vx $rsy 0.28 0.28
    draw::centred via3 $vx $rsy 0.32 0.32
}

# ----------------------------------------------------------------------------
# Cascodes, cascode bias and start-up devices
# ----------------------------------------------------------------------------

set y [draw::channel cascodes [expr {$top + 0.3}] {vssa n1 n2 vbn vbp vbnc y vbpc x}]

# XM1's source rises on metal3 over the n1 and vbn buses to the vssa track,
# 1.0 um, 5 um, 0.24 Ohm, then 2.0 um, 78 um, 39 sq, 1.32 Ohm.
lassign $draw::dev(XM1,bus,$sources(XM1)) by bw x0 x1
set cy $draw::slots(cascodes,vssa)
draw::rect metal3 [expr {$rsx - 0.5}] [expr {$by - $bw / 2}] [expr {$rsx + 0.5}] [expr {$cy + 0.5}]
foreach vx [list [expr {$rsx - 0.2}] [expr {$rsx + 0.2}]] {
    draw::centred via2 $vx $cy 0.28 0.28
}
draw::centred via3 $rsx $cy 0.32 0.32
set x 0
foreach {name gen w l fingers nets gates} [list \
    XMC1 $nlvt 4 0.5 {- XMC1 XMC1 -} {XMC1 {vbn vbnc n1}}  {vbnc - -} \
    XMC2 $nlvt 4 0.5 {- XMC2 XMC2 -} {XMC2 {vbp vbnc n2}}  {vbnc - -} \
    XM6  $nlvt 4 0.5 {- XM6 XM6 -}   {XM6 {vbnc vbnc y}}   {vbnc - -} \
    XM6A $nlvt 1 1.5 {- XM6A -}      {XM6A {y vbnc vssa}}  {vbnc - -} \
    XMD  $nlvt 4 0.5 {- XMD -}       {XMD {x vbnc vssa}}   {vbnc - -} \
    XM7  $nlvt 4 0.5 {- XM7 -}       {XM7 {vbpc vbn vssa}} {- vbn -} \
    XMS1 $nfet 1 0.5 {XMS1}          {XMS1 {vbp x vssa}}   {- - x} \
    XMS2 $nfet 1 0.5 {XMS2}          {XMS2 {vbpc x vssa}}  {- - x} \
] {
    set top [expr {max($top, [draw::fingers cascodes $name $gen [list left $x] $y $w $l $fingers $nets {} $gates])}]
    set x [expr {$draw::dev($name,x1) + 0.6}]
}

# ----------------------------------------------------------------------------
# PMOS mirror, the core's pair in the middle
# ----------------------------------------------------------------------------

set well [expr {$top + 0.8}]
set mirror {}
set owners {}
foreach {name drain} {XO1 o1 XO2 o2 XO3 o3 XM3 p3 XM5 vbnc XM4 p4 XO4 o4 XO5 o5 XO6 o6} {
    lappend mirror $name [list $drain vbp vdda]
    lappend owners $name $name
}
set y [draw::channel mirror [expr {$well + 0.4}] {vdda o1 o2 o3 p3 vbnc p4 o4 o5 o6 vbp x}]
set top [draw::fingers mirror mirror $plvt [list left 0] $y 4 2 [concat - $owners -] $mirror {} {vbp -}]
set top [draw::fingers mirror XMP $pfet [list left [expr {$draw::dev(mirror,x1) + 0.6}]] $y 0.42 16 {XMP} \
    {XMP {x vssa vdda}} {} {- vssa} first d]
set top [expr {max($top, $draw::dev(mirror,top))}]

# ----------------------------------------------------------------------------
# PMOS cascodes
# ----------------------------------------------------------------------------

set y [draw::channel pcascodes [expr {$top + 0.3}] {vdda o1 o2 o3 p3 p4 o4 o5 o6 vbp vbn vbpc ib1 ib2 ib3 ib4 ib5 ib6}]
set x 0
foreach {name drain source} {XOC1 ib1 o1 XOC2 ib2 o2 XOC3 ib3 o3 XMC3 vbp p3 XMC4 vbn p4 XOC4 ib4 o4 XOC5 ib5 o5 XOC6 ib6 o6} {
    set top [expr {max($top, [draw::fingers pcascodes $name $plvt [list left $x] $y 4 1 [list - $name $name -] \
        [list $name [list $drain vbpc $source]] {} {vbpc}])}]
    set x [expr {$draw::dev($name,x1) + 0.6}]
}
set top [expr {max($top, [draw::fingers pcascodes XM8 $plvt [list left $x] $y 1 1 {XM8} {XM8 {vbpc vbpc vdda}} {} {vbpc} first d])}]

draw::rect nwell -0.5 $well [expr {$draw::extent + 0.5}] [expr {$top + 0.3}]

# ----------------------------------------------------------------------------
# Trunks, ports and output
# ----------------------------------------------------------------------------

draw::wire {vssa vdda rs n1 n2 vbn vbp vbnc vbpc x y o1 o2 o3 p3 p4 o4 o5 o6
            ib1 ib2 ib3 ib4 ib5 ib6 tb4 tb3 tb2 tb1 tb0} $ports $probes {s4 s3 s2 s1 s0}

# The resistor's far end reaches the vssa trunk on metal3 across both heads of
# RD1, 1.5 um, 2.9 um, 0.09 Ohm, then on metal2 and metal4, 1.5 um, 8 um,
# 0.18 Ohm.
set y $draw::slots(resistor,vssa)
lassign $draw::dev(RD1,bottom) x hy
lassign [dict get $draw::trunkx vssa] trunkx
draw::rect metal3 [expr {$x - 0.6}] [expr {$y - 0.25}] [expr {$x + 0.9}] $hy
draw::rect metal4 [expr {$x - 0.25}] [expr {$y - 0.75}] [expr {$trunkx + 0.9}] [expr {$y + 0.75}]
set x [expr {$x + 0.4}]
draw::centred metal3 $x $y 0.50 0.50
foreach vx [list $x [expr {$trunkx - 0.5}] [expr {$trunkx + 0.5}]] { draw::centred via3 $vx $y 0.32 0.32 }

cif ostyle gdsii
gds write bias_tuned.gds
quit -noprompt
