# ----------------------------------------------------------------------------
# merge.tcl   Parallel fingers of an extracted netlist as multiples
# ----------------------------------------------------------------------------

# tclsh layout/merge.tcl IN OUT. Magic extracts every finger as its own
# device, which multiplies the simulation time. Fingers of one model, gate,
# bulk, length and width between the same two nets become one device with
# m = fingers and their mean junction areas. They are not folded into nf,
# because the kit's models then give about 4.5% more current in bias_tuned than
# the same fingers apart. The copies of an m multiple share one mismatch
# draw, so each also gets the kit's mult = fingers, which sizes that draw for
# the whole gate area as the schematic's nf device has it. MIM units of one
# size between the same two nets become one device in the same way, and a
# dummy unit with both plates on one net is dropped. Resistors, other
# capacitors and every parasitic capacitance pass unchanged.

lassign $argv source target
set file [open $source]
set lines [split [string map {"\n+" ""} [read $file]] \n]
close $file

set out {}
set groups [dict create]
set units [dict create]
foreach line $lines {
    if {[regexp {^X\S+ (\S+) (\S+) (sky130_fd_pr__cap_mim_m3_[12]) (.*)$} $line -> top bottom model rest]} {
        if {$top eq $bottom} { continue }
        set p [dict create]
        foreach pair $rest { lassign [split $pair =] name value; dict set p $name $value }
        set key [list $model $top $bottom [dict get $p w] [dict get $p l]]
        if {![dict exists $units $key]} {
            dict set units $key [list [llength $out] $line 0]
            lappend out ""
        }
        lassign [dict get $units $key] index first count
        dict set units $key [list $index $first [incr count]]
        continue
    }
    if {![regexp {^X\S+ (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__[np]fet\S*) (.*)$} $line -> drain gate source bulk model rest]} {
        lappend out $line
        continue
    }
    set p [dict create]
    foreach pair $rest { lassign [split $pair =] name value; dict set p $name $value }
    set key [list $model $gate $bulk {*}[lsort [list $drain $source]] [dict get $p l] [dict get $p w]]
    if {![dict exists $groups $key]} {
        dict set groups $key [llength $out]
        lappend out ""
    }
    incr fingers($key)
    foreach {net area perimeter} [list $drain ad pd $source as ps] {
        set sum($key,$net,a) [expr {[dict get $p $area] + ([info exists sum($key,$net,a)] ? $sum($key,$net,a) : 0)}]
        set sum($key,$net,p) [expr {[dict get $p $perimeter] + ([info exists sum($key,$net,p)] ? $sum($key,$net,p) : 0)}]
    }
}

# A dummy with both sides on one net has both sides' areas in one sum.
set k 0
dict for {key index} $groups {
    lassign $key model gate bulk one two l w
    set n $fingers($key)
    set share [expr {$one eq $two ? 2 * $n : $n}]
    lset out $index [format "XM%d %s %s %s %s %s ad=%.4g as=%.4g pd=%.4g ps=%.4g w=%s l=%s mult=%d m=%d" \
        [incr k] $one $gate $two $bulk $model \
        [expr {$sum($key,$one,a) / $share}] [expr {$sum($key,$two,a) / $share}] \
        [expr {$sum($key,$one,p) / $share}] [expr {$sum($key,$two,p) / $share}] $w $l $n $n]
}

set k 0
dict for {key entry} $units {
    lassign $key model top bottom w l
    lassign $entry index first count
    if {$count == 1} {
        lset out $index $first
    } else {
        lset out $index [format "XC%d %s %s %s w=%s l=%s mult=%d m=%d" [incr k] $top $bottom $model $w $l $count $count]
    }
}

set file [open $target w]
puts $file [join $out \n]
close $file
