# ----------------------------------------------------------------------------
# vcm_gen.tcl   Layout of the half-vdda common-mode reference
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

set rpoly sky130_fd_pr__res_high_po_1p41
set mim   sky130_fd_pr__cap_mim_m3_1

# ----------------------------------------------------------------------------
# Sizes of spice/vcm_gen.spice
# ----------------------------------------------------------------------------

# resistor width and length, capacitor width and length and count
set size {
    XR  {1.41  96.49}
    XC  {28.1  28.1  5}
}

# Trunk and channel widths. Squares are counted at 0.125 Ohm on metal1 and
# metal2 and 0.047 on metal3 and metal4, vias not counted. A track of at
# least 0.5 um is metal2 and metal4 over its whole length (0.034 Ohm).
#
#   path                          width um  length um  squares  Ohm
#   vdda, XRT1 head to the trunk  0.4-2.0   60         42       1.60
#   vssa, XRB2 head to the trunk  0.4-2.0   49         31       1.18
#   vcm, XRB1 head to the trunk   0.4-2.0   61         47       1.87
#
# The caps' own stubs are 0.4 um, 16.5 Ohm to the top one, which with its
# 1.6 pF puts a zero at 6 GHz, far above the band.
set trunk {
    vssa 2.0
    vdda 2.0
    vcm  2.0
}
set lanes $trunk

set ports  {vcm vdda vssa}
set probes {}

set draw::sides right
draw::widths $trunk $lanes

proc w {name} { return [lindex [dict get $::size $name] 0] }
proc l {name} { return [lindex [dict get $::size $name] 1] }

cellname rename (UNNAMED) vcm_gen

# ----------------------------------------------------------------------------
# Divider, upper and lower halves common-centroid between end dummies
# ----------------------------------------------------------------------------

# Order T1 B1 B2 T2. The lower node is strapped at the top between B1 and
# B2, the upper node crosses them on metal4, and vcm joins on its track.
set rseg [list w [w XR] l [l XR] guard 1 viagb 100]
set y [draw::channel divider 0 {vcm vdda vssa}]
set top [draw::chain divider 0 $y $rpoly [list \
    RD2  $rseg {vssa vssa} \
    XRT1 $rseg {upper vdda} \
    XRB1 $rseg {lower vcm} \
    XRB2 $rseg {lower vssa} \
    XRT2 $rseg {upper vcm} \
    RD1  $rseg {vssa vssa} \
] {vdda vcm vssa}]

lassign $draw::dev(XRT1,top) x0 hy
lassign $draw::dev(XRT2,top) x1
foreach hx [list $x0 $x1] {
    draw::head $hx $hy
    draw::centred via3 $hx $hy 0.32 0.32
}
draw::rect metal4 [expr {$x0 - 0.5}] [expr {$hy - 0.5}] [expr {$x1 + 0.5}] [expr {$hy + 0.5}]

# ----------------------------------------------------------------------------
# Decoupling, top plates on vcm and bottom plates on vssa
# ----------------------------------------------------------------------------

# The caps stand in one column right of the divider. Each drops its vcm stub
# on the left and its vssa stub on the right to the channel.
set cap [list w [w XC] l [l XC]]
set x [expr {$draw::dev(RD1,x1) + 3.0}]
set cy $y
for {set k 1} {$k <= [lindex [dict get $size XC] 2]} {incr k} {
    set cy [expr {[draw::cap divider XC$k $mim [list left $x] $cy $cap {vcm vssa} 0] + 1.5}]
}

# ----------------------------------------------------------------------------
# Trunks, ports and output
# ----------------------------------------------------------------------------

draw::wire {vssa vdda vcm} $ports $probes

cif ostyle gdsii
gds write vcm_gen.gds
quit -noprompt
