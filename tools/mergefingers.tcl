# usage: tclsh tools/mergefingers.tcl IN.spice OUT.spice
# Magic writes every drawn finger as a device of its own, 398 PSP instances in vco_core. Fingers
# on the same four nets with the same sizes become one device with m = N, which the kit passes to
# PSP's mult and to the 1/sqrt(m*l*w) of its mismatch, so the circuit is the same.

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh tools/mergefingers.tcl IN.spice OUT.spice"
    exit 2
}
lassign $argv in out
if {[catch {open $in} fd]} {
    puts stderr "mergefingers: can't read $in"
    exit 1
}
set lines [split [read $fd] \n]
close $fd

set mos {sg13_hv_nmos sg13_hv_pmos sg13_lv_nmos sg13_lv_pmos}
set kept {}
set groups {}
set order {}
set fingers 0
foreach line $lines {
    if {[string match +* $line]} {
        puts stderr "mergefingers: continuation lines are not handled ($in)"
        exit 1
    }
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] < 6 || ![string match -nocase X* [lindex $words 0]] || [lindex $words 5] ni $mos} {
        lappend kept $line
        continue
    }
    lassign $words name d g s b model
    set params {}
    foreach word [lrange $words 6 end] {
        if {![regexp {^([A-Za-z_]\w*)=(\S+)$} $word -> key value]} {
            puts stderr "mergefingers: can't read '$word' in: $line"
            exit 1
        }
        dict set params [string tolower $key] $value
    }
    if {[dict exists $params m] && [dict get $params m] != 1} {
        puts stderr "mergefingers: $name already has m = [dict get $params m]"
        exit 1
    }
    dict unset params m
    # one order of source and drain, with their geometry
    if {[string compare $d $s] > 0} {
        lassign [list $s $d] d s
        foreach {x y} {ad as pd ps} {
            set vx [expr {[dict exists $params $x] ? [dict get $params $x] : ""}]
            set vy [expr {[dict exists $params $y] ? [dict get $params $y] : ""}]
            if {$vy ne ""} {dict set params $x $vy} else {dict unset params $x}
            if {$vx ne ""} {dict set params $y $vx} else {dict unset params $y}
        }
    }
    set key [list $d $g $s $b $model [lsort -stride 2 -index 0 $params]]
    if {![dict exists $groups $key]} {
        dict set groups $key [list $name 0]
        lappend order $key
        lappend kept "@MOS [llength $order]"
    }
    dict set groups $key [list [lindex [dict get $groups $key] 0] [expr {[lindex [dict get $groups $key] 1] + 1}]]
    incr fingers
}

set text [list "* Written by tools/mergefingers.tcl from $in: $fingers MOS fingers merged into [llength $order] devices with m"]
foreach line $kept {
    if {[regexp {^@MOS (\d+)$} $line -> n]} {
        set key [lindex $order [expr {$n - 1}]]
        lassign $key d g s b model params
        lassign [dict get $groups $key] name count
        set words [list $name $d $g $s $b $model]
        foreach {k v} $params {lappend words $k=$v}
        lappend words m=$count
        lappend text [join $words]
    } else {
        lappend text $line
    }
}
set fd [open $out w]
puts -nonewline $fd [join $text \n]
close $fd
puts "mergefingers: $fingers MOS fingers into [llength $order] devices, $out"
