# ----------------------------------------------------------------------------
# gain_slice.tcl   Layout of the three switched slices of C1
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] mim.tcl]

set nlvt sky130_fd_pr__nfet_01v8_lvt
set plvt sky130_fd_pr__pfet_01v8_lvt

# ----------------------------------------------------------------------------
# Sizes of spice/gain_slice.spice at cnom 4.93 pF
# ----------------------------------------------------------------------------

set unit 3.60           ;# MIM unit side, slice a
set wn   2.80           ;# NMOS finger
set wp   1.40           ;# PMOS finger

# slice, units, NMOS fingers, PMOS fingers, enable and its complement
set slices {
    a  1  1  1  g0  gb0
    b  2  2  2  g1  gb1
    c  4  4  4  g2  gb2
}

# Unit map, top row first: A, B and C the slices, D dummy. The lower row is
# the upper one turned through 180 degrees, with the second unit of A's pair
# a dummy, and A has dummies on both sides. Every top plate is its slice's
# inner node, every bottom plate is plate.
set rows {
    ADCBC
    CBCDD
}
set nets {A mida B midb C midc}

# Trunk widths. The slices carry at most 4.4% of the integrator current, so
# their paths are sized for coupling more than for resistance. Squares at
# 0.125 Ohm on metal2, 0.047 on metal3 and 0.034 for metal2 under metal3 or
# metal4, counted as in capbank.tcl:
#
#   part                                   slice c   slice a
#   vg track to the NMOS, 0.71 um, sq      28        28
#   inner-node track to its trunk, sq      26        38
#   inner-node trunk to the channel, sq    20        40
#   channel track to the array, sq         5         15
#   channel bus, a third of 40 sq          13        13
#   series metal, Ohm                      3.8       6.5
#
# The NMOS switches are 1.2 kOhm (slice c) to 4.6 kOhm (slice a).
set trunk {
    plate 2.0
    vg    2.0
    mida  1.0
    midb  1.0
    midc  1.0
    vdda  1.0
    vssa  1.0
}

set ports  {plate vg g0 g1 g2 gb0 gb1 gb2 vdda vssa}
set probes {mida midb midc}

set draw::sides right
draw::widths $trunk

cellname rename (UNNAMED) gain_slice

set half [mim::half $unit [string length [lindex $rows 0]]]

# ----------------------------------------------------------------------------
# Switches, PMOS under NMOS for each slice
# ----------------------------------------------------------------------------

# A slice's rows leave vg on the left and its inner node on the right. Slice
# a is lowest and its trunk outermost, so that no row's inner node crosses
# another slice's trunk.
set y 0
foreach {slice units nfingers pfingers enable complement} $slices {
    set well $y
    set device XP[string toupper $slice]
    set y [draw::fingers $device $device $plvt 0 [expr {$well + 1.0}] $wp 0.35 \
        [concat - [lrepeat $pfingers $device] -] [list $device [list mid$slice $enable vg]] \
        [list vg mid$slice] [list $enable] heavy {vg}]
    draw::rect nwell [expr {$draw::dev($device,x0) - 0.5}] $well [expr {$draw::dev($device,x1) + 0.5}] [expr {$y + 0.3}]
    set device XN[string toupper $slice]
    set y [expr {[draw::fingers $device $device $nlvt 0 [expr {$y + 1.3}] $wn 0.15 \
        [concat - [lrepeat $nfingers $device] -] [list $device [list mid$slice $complement vg]] \
        [list vg - mid$slice] [list $complement] heavy [list vg mid$slice]] + 1.0}]
}

# ----------------------------------------------------------------------------
# Shorts from each inner node to the plate while its slice is open
# ----------------------------------------------------------------------------

set y [draw::channel short $y {vssa plate mida midb midc}]
set x $half
set top $y
foreach {slice enable level} {c g2 2 b g1 1 a g0 0} {
    set device XS[string toupper $slice]
    set top [expr {max($top, [draw::fingers short $device $nlvt [list right $x] $y 1.0 0.5 [list $device] \
        [list $device [list mid$slice $enable plate]] {} [list $enable] first d level $level])}]
    set x [expr {$draw::dev($device,x0) - 1.0}]
}

# ----------------------------------------------------------------------------
# Unit array
# ----------------------------------------------------------------------------

mim::array [expr {$top + 1.0}] $unit $rows $nets {vssa midc vssa midb vssa mida vssa}

# ----------------------------------------------------------------------------
# Trunks, ports and output
# ----------------------------------------------------------------------------

# The plate, vg and the supplies have their trunks on the left, the slices
# theirs on the right, each between its two enable trunks, which are quiet.
draw::wire {{plate gb2} {vssa midc} {vg g2} {vdda gb1} midb g1 gb0 mida g0} $ports $probes
mim::plates plate $draw::slots(short,plate)

foreach net {gb2 g2 gb1 g1 gb0 g0} {
    lassign [dict get $draw::trunkx $net] x width
    draw::rect metal3 [expr {$x - $width / 2}] 0 [expr {$x + $width / 2}] $mim::top
}

cif ostyle gdsii
gds write gain_slice.gds
quit -noprompt
