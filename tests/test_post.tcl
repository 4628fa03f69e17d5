source [file join $::root benches post common.tcl]

set pi [expr {acos(-1)}]

# Writes a binary raw file in ngspice's layout from a flat list of names and vectors, time first.
proc write_raw {file vectors} {
    set names [dict keys $vectors]
    set columns [dict values $vectors]
    set points [llength [lindex $columns 0]]
    set header "Title: post test signal\nDate: none\nPlotname: Transient Analysis\nFlags: real\n"
    append header "No. Variables: [llength $names]\nNo. Points: $points\nVariables:\n"
    set index 0
    foreach name $names {
        append header "\t$index\t$name\t[expr {$index ? "voltage" : "time"}]\n"
        incr index
    }
    set flat {}
    for {set i 0} {$i < $points} {incr i} {
        foreach column $columns {
            lappend flat [lindex $column $i]
        }
    }
    set chan [open $file wb]
    puts -nonewline $chan "${header}Binary:\n[binary format q* $flat]"
    close $chan
    return $file
}

proc uniform_times {duration step} {
    set times {}
    for {set i 0} {$i * $step <= $duration + 1e-18} {incr i} {
        lappend times [expr {$i * $step}]
    }
    return $times
}

# 2.5 GHz whose amplitude is a piecewise constant list of {from amplitude}
proc stepped_sine {times segments} {
    set values {}
    foreach t $times {
        set amplitude 0.0
        foreach {from level} $segments {
            if {$t >= $from} {
                set amplitude $level
            }
        }
        lappend values [expr {$amplitude * sin(2 * $::pi * 2.5e9 * $t)}]
    }
    return $values
}

# SWING AFTER A STEP
# 0.4 V until the step at 20 ns, then 0.25 V from 30 ns; the window 10 ns long ending 30 ns
# after the step is 40 to 50 ns, which holds only the 0.25 V part.
set stepTimes [uniform_times 60e-9 4e-12]

case post.swing_after_known {
    set values [stepped_sine $::stepTimes {0 0.4 30e-9 0.25}]
    expect_close [fmeter::swing_after $::stepTimes $values 20e-9 30e-9 10e-9] 0.25 0.002 "swing after the step"
    expect_close [fmeter::swing_after $::stepTimes $values 0 20e-9 10e-9] 0.4 0.002 "swing before the step"
}

case post.swing_after_stopped {
    # the oscillation stops at 30 ns and leaves 1 mV of offset and no cycle
    set values {}
    foreach t $::stepTimes {
        lappend values [expr {$t < 30e-9 ? 0.4 * sin(2 * $::pi * 2.5e9 * $t) : 1e-3}]
    }
    expect_close [fmeter::swing_after $::stepTimes $values 20e-9 30e-9 10e-9] 0.0 1e-12 "swing after the stop"
    # a ramp from 0 to 20 mV with no crossing reads as half its span
    set ramp {}
    foreach t $::stepTimes {
        lappend ramp [expr {2e6 * $t}]
    }
    expect_close [fmeter::swing_after $::stepTimes $ramp 0 10e-9 10e-9] 0.01 1e-6 "ramp"
}

case post.swing_after_worst_both_orders {
    # steps at 10 and 35 ns; the weaker swing is after the first step in one signal and after
    # the second in the other, so the least must follow it
    foreach segments {{0 0.4 15e-9 0.1 30e-9 0.35} {0 0.4 15e-9 0.35 40e-9 0.1}} weaker {up down} {
        set values [stepped_sine $::stepTimes $segments]
        set swings {}
        foreach {label step} {up 10e-9 down 35e-9} {
            lappend swings $label [fmeter::swing_after $::stepTimes $values $step 20e-9 5e-9]
        }
        lassign [fmeter::worst least $swings] value name
        expect_equal $name $weaker "weaker step"
        expect_close $value 0.1 0.002 "least swing"
    }
}

case post.swing_after_bad_window {
    set values [stepped_sine $::stepTimes {0 0.4}]
    expect_error {fmeter::swing_after $::stepTimes $values 40e-9 30e-9 10e-9} "*past the end of the run*"
    expect_error {fmeter::swing_after $::stepTimes $values 20e-9 5e-9 10e-9} "*does not follow the step*"
    expect_error {fmeter::swing_after $::stepTimes $values 20e-9 30e-9 0} "*does not follow the step*"
}

# SWING AFTER FIRST PASSING A LEVEL
# The swing passes 300 mV at 10 ns; in the first signal the oscillation is dead from 30 to 40 ns.
case post.least_after_quench {
    set values [stepped_sine $::stepTimes {0 0.1 10e-9 0.4 30e-9 0 40e-9 0.4}]
    lassign [least_swing_after $::stepTimes $values 0.3 2e-9] swing from passed
    if {$swing > 1e-3} {
        error "least swing is $swing V, expected the dead stretch"
    }
    if {$from < 28e-9 || $from > 40e-9} {
        error "least swing at $from s, expected inside 28 to 40 ns"
    }
    if {$passed < 10e-9 || $passed > 10.5e-9} {
        error "passed 0.3 V at $passed s, expected just after 10 ns"
    }
}

case post.least_after_steady {
    set values [stepped_sine $::stepTimes {0 0.1 10e-9 0.4}]
    expect_close [lindex [least_swing_after $::stepTimes $values 0.3 2e-9] 0] 0.4 0.005 "least swing"
}

case post.least_after_never_or_late {
    set values [stepped_sine $::stepTimes {0 0.2}]
    expect_equal [least_swing_after $::stepTimes $values 0.3 2e-9] {} "a swing that never reaches the level"
    set values [stepped_sine $::stepTimes {0 0.1 59e-9 0.4}]
    expect_error {least_swing_after $::stepTimes $values 0.3 2e-9} "*before the end*"
}

case post.peak_after {
    set values [stepped_sine $::stepTimes {0 0.4 20e-9 0.7 25e-9 0.4}]
    expect_close [peak_after $::stepTimes $values 15e-9] 0.7 0.002 "peak after 15 ns"
    expect_close [peak_after $::stepTimes $values 30e-9] 0.4 0.002 "peak after 30 ns"
}

# END OF THE RUN
case post.check_end {
    set ::env(SIGNOFF_DIR) $::tmpdir
    set raw [dict create time [uniform_times 60e-9 1e-10]]
    try {
        set channel [open [file join $::tmpdir run.log] w]
        puts $channel "run_end_ns = 60"
        close $channel
        expect_close [check_end $raw] 60e-9 1e-9 "end of a whole run"
        set channel [open [file join $::tmpdir run.log] w]
        puts $channel "run_end_ns = 100"
        close $channel
        expect_error {check_end $raw} "*stopped at 60.00 ns of 100 ns*"
        set channel [open [file join $::tmpdir run.log] w]
        close $channel
        expect_error {check_end $raw} "*no run_end_ns*"
    } finally {
        unset ::env(SIGNOFF_DIR)
    }
}

# VREF IN THE WINDOW
# VREF ramps from 1.80 to 1.81 V over 0 to 100 ns, so its mean over 40 to 60 ns is 1.805 V,
# 0.2762% from a settled level of 1.81 V. Windows reach 50 ps past the grid points at their ends.
proc vref_file {name final temperature} {
    set times [uniform_times 100e-9 1e-10]
    set vref {}
    set finals {}
    set temperatures {}
    foreach t $times {
        lappend vref [expr {1.80 + 1e5 * $t}]
        lappend finals $final
        lappend temperatures $temperature
    }
    return [write_raw [file join $::tmpdir $name] [list time $times v(xdut.vref) $vref v(bgfinal) $finals v(bgtemp) $temperatures]]
}

case post.vref_known {
    set result [vref_window [vref_file ramp.raw 1.81 27] 39.95e-9 60.05e-9 27]
    expect_close [dict get $result window_v] 1.805 1e-6 window_v
    expect_close [dict get $result final_v] 1.81 1e-9 final_v
    expect_close [dict get $result error_pct] [expr {100 * 0.005 / 1.81}] 1e-4 error_pct
    # a level below the window reads as the same distance
    set result [vref_window [vref_file below.raw 1.80 27] 39.95e-9 60.05e-9 27]
    expect_close [dict get $result error_pct] [expr {100 * 0.005 / 1.80}] 1e-4 "error_pct below"
}

case post.vref_worst_both_orders {
    set near [vref_window [vref_file near.raw 1.806 27] 39.95e-9 60.05e-9]
    set far [vref_window [vref_file far.raw 1.79 27] 39.95e-9 60.05e-9]
    foreach order [list [list $near $far] [list $far $near]] {
        set printed {}
        interp alias {} figure {} apply {{name value} {uplevel #0 [list lappend printed $name $value]}}
        print_vref $order
        interp alias {} figure {}
        expect_close [dict get $printed vref_final_v] 1.79 1e-9 "final level of the worst run"
        expect_close [dict get $printed vref_error_pct] [expr {100 * 0.015 / 1.79}] 1e-4 "worst error"
    }
}

case post.vref_sample_name {
    set result [vref_window [vref_file sample.raw 1.81 27] 39.95e-9 60.05e-9]
    foreach seed {3 ""} name {vref_from_nominal_pct vref_error_pct} other {vref_error_pct vref_from_nominal_pct} {
        set ::env(SIGNOFF_SEED) $seed
        set printed {}
        interp alias {} figure {} apply {{name value} {uplevel #0 [list lappend printed $name $value]}}
        try {
            print_vref [list $result]
        } finally {
            interp alias {} figure {}
            unset ::env(SIGNOFF_SEED)
        }
        expect_equal [dict exists $printed $name] 1 "$name printed with seed \"$seed\""
        expect_equal [dict exists $printed $other] 0 "$other printed with seed \"$seed\""
    }
}

case post.vref_wrong_temperature {
    set file [vref_file cold.raw 1.81 -40]
    expect_error {vref_window $file 39.95e-9 60.05e-9 85} "*levels taken at -40*C for a run at 85 C*"
    set ::env(SIGNOFF_TEMP) 27
    try {
        expect_error {vref_window $file 39.95e-9 60.05e-9} "*for a run at 27 C*"
    } finally {
        unset ::env(SIGNOFF_TEMP)
    }
}

case post.vref_missing_or_empty {
    set times [uniform_times 100e-9 1e-10]
    set flat {}
    foreach t $times {
        lappend flat 1.8
    }
    set file [write_raw [file join $::tmpdir no_final.raw] [list time $times v(xdut.vref) $flat v(bgtemp) $flat]]
    expect_error {vref_window $file 39.95e-9 60.05e-9} "*no vector named v(bgfinal)*"
    expect_error {vref_window [vref_file short.raw 1.81 27] 100.01e-9 120e-9 27} "*fewer than 3 points*"
    expect_error {vref_window [file join $::tmpdir absent.raw] 39.95e-9 60.05e-9} "*no such raw file*"
}
