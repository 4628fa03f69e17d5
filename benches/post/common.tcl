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

# The folder, netlist path and header text that signoff gives a command bench, or exit 1
proc command_bench_inputs {bench} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)]} {
            puts stderr "$bench bench: $name is not set"
            exit 1
        }
    }
    set channel [open $::env(SIGNOFF_HEADER)]
    set header [read $channel]
    close $channel
    return [list [file normalize $::env(SIGNOFF_DIR)] [file normalize $::env(SIGNOFF_NETLIST)] $header]
}

proc figure {name value} {
    puts "$name = [fmeter::Format $value]"
}

# A number that the deck printed as "name = number" into run.log, or "" when it printed none
proc log_value {name} {
    set channel [open [run_file run.log]]
    set text [read $channel]
    close $channel
    if {[regexp -line "^$name = (\\S+)\\s*$" $text -> number] && [string is double -strict $number]} {
        return $number
    }
    return ""
}

# A transient that ngspice stopped early still writes its raw file, so the end is checked
# against the run_end_ns that the deck printed.
proc check_end {raw} {
    set planned [log_value run_end_ns]
    if {$planned eq ""} {
        error "no run_end_ns in run.log"
    }
    set end [lindex [dict get $raw time] end]
    if {$end < 0.999 * $planned * 1e-9} {
        error "the transient stopped at [format %.2f [expr {$end * 1e9}]] ns of [format %.0f $planned] ns"
    }
    return $end
}

# Least swing over windows of the given length, from the first cycle that reaches level to the end
# of the signal. Returns {swing window_start passed}, or {} when no cycle reaches the level. A
# stretch in which the oscillation has died counts as a window of its own, so it is not hidden
# inside one long cycle.
proc least_swing_after {times values level length} {
    set passed {}
    foreach {t amplitude} [fmeter::envelope $times $values] {
        if {$amplitude >= $level} {
            set passed $t
            break
        }
    }
    if {$passed eq ""} {
        return {}
    }
    set end [lindex $times end]
    if {$passed + $length > $end} {
        error "the swing reaches $level V only [format %.2f [expr {($end - $passed) * 1e9}]] ns before the end"
    }
    set least {}
    for {set from $passed} {$from + $length <= $end} {set from [expr {$from + $length}]} {
        set swing [fmeter::window_swing $times $values $from [expr {$from + $length}]]
        if {$least eq "" || $swing < [lindex $least 0]} {
            set least [list $swing $from]
        }
    }
    return [list {*}$least $passed]
}

# Largest cycle whose centre lies after t0, or 0 when there is none
proc peak_after {times values t0} {
    set peak 0.0
    foreach {t amplitude} [fmeter::envelope $times $values] {
        if {$t > $t0} {
            set peak [expr {max($peak, $amplitude)}]
        }
    }
    return $peak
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

# Greatest VCE over one raw file, or over the points from one time to another; an emitter on
# ground reads as 0 V
proc vce_max {file {from {}} {to {}}} {
    set vectors {}
    foreach pair [hbt_pairs] {
        foreach name $pair {
            if {$name ne "v(0)" && $name ni $vectors} { lappend vectors $name }
        }
    }
    set raw [slice [fmeter::read_raw $file {*}$vectors] $from $to]
    set zeros {}
    foreach value [dict get $raw [lindex $vectors 0]] { lappend zeros 0.0 }
    dict set raw v(0) $zeros
    return [fmeter::vce_max $raw [hbt_pairs]]
}

# Keeps the points of every vector of a raw dict from one time to another; an empty bound is open
proc slice {raw from to} {
    if {$from eq "" && $to eq ""} {
        return $raw
    }
    set keep {}
    set index 0
    foreach t [dict get $raw time] {
        if {($from eq "" || $t >= $from) && ($to eq "" || $t <= $to)} {
            lappend keep $index
        }
        incr index
    }
    if {[llength $keep] == 0} {
        error "no point between $from and $to s"
    }
    set result [dict create]
    dict for {name vector} $raw {
        set kept {}
        foreach index $keep {
            lappend kept [lindex $vector $index]
        }
        dict set result $name $kept
    }
    return $result
}

# VREF in a window against the settled level that the deck held for its operating point.
# Returns a dict with window_v, final_v and error_pct (distance, in percent of the final level).
# The run temperature defaults to SIGNOFF_TEMP where it is set.
proc vref_window {file from to {run_temp {}}} {
    if {$run_temp eq "" && [info exists ::env(SIGNOFF_TEMP)]} {
        set run_temp $::env(SIGNOFF_TEMP)
    }
    set raw [fmeter::read_raw $file v(xdut.vref) v(bgfinal) v(bgtemp)]
    set temperature [lindex [dict get $raw v(bgtemp)] 0]
    if {$run_temp ne "" && abs($temperature - $run_temp) > 0.01} {
        error "$file: bandgap levels taken at $temperature C for a run at $run_temp C"
    }
    set times {}
    set values {}
    foreach t [dict get $raw time] v [dict get $raw v(xdut.vref)] {
        if {$t >= $from && $t <= $to} {
            lappend times $t
            lappend values $v
        }
    }
    if {[llength $times] < 3} {
        error "$file: fewer than 3 points of VREF between $from and $to s"
    }
    set final [lindex [dict get $raw v(bgfinal)] 0]
    if {$final <= 0} {
        error "$file: no settled VREF level in the run"
    }
    set window [fmeter::Mean $times $values]
    return [dict create window_v $window final_v $final error_pct [expr {100.0 * abs($window - $final) / $final}]]
}

# Prints VREF of the run that is furthest from its settled level
proc report_vref {files {from {}} {to {}}} {
    if {$from eq ""} { set from $::window_from }
    if {$to eq ""} { set to $::window_to }
    set results {}
    foreach file $files {
        lappend results [vref_window $file $from $to]
    }
    print_vref $results
}

proc print_vref {results} {
    set named {}
    set index 0
    foreach result $results {
        lappend named $index [dict get $result error_pct]
        incr index
    }
    set worst [lindex $results [lindex [fmeter::worst greatest $named] 1]]
    figure vref_window_v [dict get $worst window_v]
    figure vref_final_v [dict get $worst final_v]

    # A mismatch sample moves the bandgap's own level, which the nominal levels do not
    # know, so its distance is named for what it is.
    if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ni {"" 0}} {
        figure vref_from_nominal_pct [dict get $worst error_pct]
    } else {
        figure vref_error_pct [dict get $worst error_pct]
    }
}
