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

# Trunk and channel widths of the Rs path and the supplies, at 0.125 Ohm a
# square on metal2 and 0.047 on metal3:
set trunk {
    rs   1.5
    s4   1.5
    s3   1.5
    s2   1.5
    s1   1.5
    s0   1.5
    vssa 2.0
    vdda 2.0
}
set lanes {
    rs   1.0
    s4   1.0
    s3   1.0
    s2   1.0
    s1   1.0
    s0   1.0
    vssa 1.0
}

set ports  {ib1 ib2 ib3 ib4 ib5 ib6 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vdda vssa}
set probes {rs}

set draw::sides right
draw::widths $trunk $lanes

cellname rename (UNNAMED) bias_tuned

# ----------------------------------------------------------------------------
# Code switches, each node on one bus through the row
# ----------------------------------------------------------------------------

set x 0
set y 0
set nodes {vssa s0 s1 s2 s3 s4}
set gates {tb4 tb3 tb2 tb1 tb0}
set k 0
foreach {name drain source} {XS4 s4 s3 XS3 s3 s2 XS2 s2 s1 XS1 s1 s0 XS0 s0 vssa} {
    set bit [string index $name end]
    set buses [lmap net $nodes {expr {$net in [list $drain $source] ? $net : "-"}}]
    set levels [lmap net $gates {expr {$net eq "tb$bit" ? $net : "-"}}]
    set top [draw::fingers switches $name $nfet [list left $x] $y 10 0.15 [concat - [lrepeat 20 $name] -] \
        [list $name [list $drain tb$bit $source]] $buses $levels heavy $nodes]
    set x [expr {$draw::dev($name,x1) + 0.6}]
}

# ----------------------------------------------------------------------------
# Source resistor, chained in order from vssa on the left to rs on the right
# ----------------------------------------------------------------------------

set y [draw::channel resistor [expr {$top + 0.3}] {vssa s0 s1 s2 s3 s4 rs}]
set top [draw::chain resistor 0 $y $rpoly [list \
    RD1  $rseg {vssa vssa} \
    XR0D $rseg {s0 vssa} \
    XR0C $rseg {s0 vssa} \
    XR0B $rseg {s0 vssa} \
    XR0A $rseg {s0 vssa} \
    XR1B $rseg {s0 s1} \
    XR1A $rseg {s0 s1} \
    XR2A $rseg {s2 s1} \
    XR3B $rseg {s2 r3a} \
    XR3A $rseg {s3 r3a} \
    XR4D $rseg {s3 r4c} \
    XR4C $rseg {r4b r4c} \
    XR4B $rseg {r4b r4a} \
    XR4A $rseg {s4 r4a} \
    XRF9 $rseg {s4 f7} \
    XRF8 $rseg {s4 f7} \
    XRF7 $rseg {f6 f7} \
    XRF6 $rseg {f6 f5} \
    XRF5 $rseg {f4 f5} \
    XRF4 $rseg {f4 f3} \
    XRF3 $rseg {f2 f3} \
    XRF2 $rseg {f2 f1} \
    XRF1 $rseg {rs f1} \
    RD2  $rseg {vssa vssa} \
] {vssa s0 s1 s2 s3 s4 rs}]

# ----------------------------------------------------------------------------
# Constant-gm core, XM1 between the two halves of the 16 units of XM2
# ----------------------------------------------------------------------------

set y [expr {$top + 0.8}]
set core {XM2 {n2 vbn rs} XM1 {n1 vbn vssa}}
set x 0
foreach {name fingers buses} {
    XM2a {- XM2 XM2 XM2 XM2 XM2 XM2 XM2 XM2 -} {rs n2 - -}
    XM1  {- XM1 -}                             {- - vssa n1}
    XM2b {- XM2 XM2 XM2 XM2 XM2 XM2 XM2 XM2 -} {rs n2 - -}
} {
    set top [draw::fingers core $name $nlvt [list left $x] $y 4 0.5 $fingers $core $buses {vbn} heavy {rs}]
    set x [expr {$draw::dev($name,x1) + 0.6}]
}

# ----------------------------------------------------------------------------
# Cascodes, cascode bias and start-up devices
# ----------------------------------------------------------------------------

set y [draw::channel cascodes [expr {$top + 0.3}] {vssa n1 n2 vbn vbp vbnc y vbpc x}]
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

draw::wire {rs s4 s3 s2 s1 s0 vssa vdda n1 n2 vbn vbp vbnc vbpc x y o1 o2 o3 p3 p4 o4 o5 o6
            ib1 ib2 ib3 ib4 ib5 ib6 tb4 tb3 tb2 tb1 tb0} $ports $probes

cif ostyle gdsii
gds write bias_tuned.gds
quit -noprompt
