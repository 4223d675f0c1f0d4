# ----------------------------------------------------------------------------
# capbank.tcl   Layout of a trimmed capacitor bank, one size a cell
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] mim.tcl]

set nlvt sky130_fd_pr__nfet_01v8_lvt
set plvt sky130_fd_pr__pfet_01v8_lvt
set wshort 8.0    ;# wshort of spice/capbank.spice, held equal by LVS

# ----------------------------------------------------------------------------
# Sizes of spice/capbank.spice at each stage's cnom
# ----------------------------------------------------------------------------

# unit side, NMOS finger and PMOS finger in um, and the PMOS bus slots,
# which keep the vg bus clear of the widths at which draw.tcl's via rows
# overhang it
set sizes {
    capbank_i1 {7.42  5.16  2.58  {vg - mid}}
    capbank_i2 {8.16  6.22  3.11  {vg - - mid}}
    capbank_i3 {7.64  5.46  2.73  {vg - mid}}
}
lassign [dict get $sizes $cell] unit wn wp pslots

# Unit map, top row first: F fixed (28 units), 4 to 0 the code bits (16, 8,
# 4, 2 and 1 units), D dummy. Rows 3 and 2 are rows 0 and 1 turned through
# 180 degrees, so every branch but bit 0 has its centroid on the array's
# centre, and bit 0 sits next to it. Each unit's top plate is its branch
# net and every bottom plate is plate.
set rows {
    DF4F3F4DF4F3F4F2
    24F3F4F01F4F3F4F
    F4F3F4F1DF4F3F42
    2F4F3F4FD4F3F4FD
}
set nets {F vg 4 mid4 3 mid3 2 mid2 1 mid1 0 mid0}

# Trunk widths. Squares are counted at 0.125 Ohm on metal2, 0.047 on metal3
# and 0.034 for metal2 under metal3 or metal4; vias are not counted. The
# series metal from the vg pin to each branch of capbank_i1 is below (i2 and
# i3 differ by under 10%). A channel bus, fed from its right end, counts a
# third of its 191 squares, as a line of evenly spread units does, and the
# two channels are in parallel.
#
#   part                                   fixed    bit 4    bit 0
#   vg track to the NMOS, 1.5 um, sq                  50       55
#   inner-node track to its trunk, sq                 49       66
#   inner-node trunk to channel B, 2.0 um, sq         20       53
#   channel track to the array, 0.8 um, sq   9         6       30
#   channel bus, 0.8 um, sq                  64       64       64
#   series metal, Ohm                        1.7      5.8      9.6
#
# This is over the 2 Ohm that the other blocks hold. It adds under 8% to the
# switch of each bit (76 Ohm for bit 4 to 1.2 kOhm for bit 0 at slow_cold).
set trunk {
    plate 3.0
    vg    3.0
    mid4  2.0
    mid3  2.0
    mid2  2.0
    mid1  2.0
    mid0  2.0
    vdda  1.0
    vssa  1.0
}

set ports  {plate vg t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vdda vssa}
set probes {mid4 mid3 mid2 mid1 mid0}
set mids   {mid4 mid3 mid2 mid1 mid0}

set draw::sides right
draw::widths $trunk

cellname rename (UNNAMED) $cell

# One array a bit in a row of its own, two fingers a drain strip between
# dummies, with vg and the inner node on buses through the array. vg leaves
# on the left and the inner node on the right. The rows go up from bit 0,
# whose trunk is the outermost, so that no row's inner node crosses another
# branch's trunk.
proc branch {prefix bit gen y w l gate slots heavy} {
    set device $prefix$bit
    set fingers [concat - [lrepeat [expr {2 << $bit}] $device] -]
    set buses [string map [list mid mid$bit] $slots]
    return [draw::fingers $device $device $gen 0 $y $w $l $fingers \
        [list $device [list mid$bit $gate$bit vg]] $buses [list $gate$bit] heavy [string map [list mid mid$bit] $heavy]]
}

set half [mim::half $unit [string length [lindex $rows 0]]]

# ----------------------------------------------------------------------------
# Code switches, PMOS under NMOS for each bit
# ----------------------------------------------------------------------------

set y 0
foreach bit {0 1 2 3 4} {
    set well $y
    set y [branch XP $bit $plvt [expr {$well + 1.0}] $wp 0.35 tb $pslots {vg}]
    draw::rect nwell [expr {$draw::dev(XP$bit,x0) - 0.5}] $well [expr {$draw::dev(XP$bit,x1) + 0.5}] [expr {$y + 0.3}]
    set y [expr {[branch XN $bit $nlvt [expr {$y + 1.3}] $wn 0.15 t {vg - mid} {vg mid}] + 1.0}]
}

# ----------------------------------------------------------------------------
# Open-branch shorts, NMOS and PMOS, from each inner node to the plate
# ----------------------------------------------------------------------------

set y [draw::channel short $y [concat vssa vdda plate [lreverse $mids]]]
set x $half
set top $y
foreach bit {4 3 2 1 0} {
    set top [expr {max($top, [draw::fingers short XS$bit $nlvt [list right $x] $y $wshort 0.5 [list XS$bit] \
        [list XS$bit [list mid$bit tb$bit plate]] {} [list tb$bit] first d level $bit])}]
    set x [expr {$draw::dev(XS$bit,x0) - 1.0}]
}

# the PMOS halves in one well left of them, gates on the levels above
set x [expr {$x - 1.5}]
set right $x
foreach bit {4 3 2 1 0} {
    set top [expr {max($top, [draw::fingers short XQ$bit $plvt [list right $x] [expr {$y + 1.0}] $wshort 0.5 [list XQ$bit] \
        [list XQ$bit [list mid$bit t$bit plate]] {} [list t$bit] first d level [expr {$bit + 5}]])}]
    set x [expr {$draw::dev(XQ$bit,x0) - 1.0}]
}
draw::rect nwell [expr {$draw::dev(XQ0,x0) - 0.5}] $y [expr {$draw::dev(XQ4,x1) + 0.5}] [expr {$top + 0.3}]

# ----------------------------------------------------------------------------
# Unit array
# ----------------------------------------------------------------------------

# Every channel bus runs between vssa shields, so that no two branch nets,
# and no branch net and the plate, lie side by side along the array. Their
# spacing sets each inner node's capacitance to ground, which an open branch
# puts on the plate and which costs phase margin at code 0.
set buses {vssa vg vssa mid4 vssa mid3 vssa mid2 vssa mid1 vssa mid0 vssa}
mim::array [expr {$top + 1.0}] $unit $rows $nets $buses

# ----------------------------------------------------------------------------
# Trunks, ports and output
# ----------------------------------------------------------------------------

# The plate, vg and the supplies have their trunks on the left, the branches
# theirs on the right, each between its two gate trunks, which are quiet.
draw::wire {{plate t4} {vssa mid4} {vg tb4} {vdda t3} mid3 tb3 t2 mid2 tb2 t1 mid1 tb1 t0 mid0 tb0} \
    $ports $probes
mim::plates plate $draw::slots(short,plate)

# The gate trunks run the full height, so that they screen each branch trunk
# from the next.
foreach net {t4 tb4 t3 tb3 t2 tb2 t1 tb1 t0 tb0} {
    lassign [dict get $draw::trunkx $net] x width
    draw::rect metal3 [expr {$x - $width / 2}] 0 [expr {$x + $width / 2}] $mim::top
}

cif ostyle gdsii
gds write $cell.gds
quit -noprompt
