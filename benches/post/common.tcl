set project_root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $project_root tools fmeter.tcl]

set pos v(xdut.tankp)
set neg v(xdut.tankn)
set window_from 45e-9
set window_to 55e-9

proc run_file {name} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    return [file join $::env(SIGNOFF_DIR) $name]
}

proc figure {name value} {
    puts "$name = [fmeter::Format $value]"
}

# Every npn13G2 of the IP, as pairs of collector and emitter vectors
proc hbt_pairs {} {
    set file [file join $::project_root build netlist hbt_pairs.txt]
    set channel [open $file]
    set pairs {}
    foreach line [split [read $channel] \n] {
        if {[llength $line] == 3} {
            lappend pairs [list v([lindex $line 1]) v([lindex $line 2])]
        }
    }
    close $channel
    if {[llength $pairs] == 0} {
        error "no HBT pairs in $file"
    }
    return $pairs
}

# Greatest VCE over one raw file; an emitter on ground reads as 0 V
proc vce_max {file} {
    set vectors {}
    foreach pair [hbt_pairs] {
        foreach name $pair {
            if {$name ne "v(0)" && $name ni $vectors} { lappend vectors $name }
        }
    }
    set raw [fmeter::read_raw $file {*}$vectors]
    set zeros {}
    foreach value [dict get $raw [lindex $vectors 0]] { lappend zeros 0.0 }
    dict set raw v(0) $zeros
    return [fmeter::vce_max $raw [hbt_pairs]]
}
