source [file join [file dirname [info script]] common.tcl]

set file [run_file supply_step.raw]
set channel [open [run_file run.log]]
set text [read $channel]
close $channel
foreach name {step_up_ns step_down_ns step_mv} {
    if {![regexp "$name = (\\S+)" $text -> value]} {
        error "supply_step: $name is not in run.log"
    }
    set $name $value
}
set up [expr {$step_up_ns * 1e-9}]
set down [expr {$step_down_ns * 1e-9}]

# Frequency over this many whole cycles, so the meter's own spread stays well under 1 MHz
set span_cycles 4

# The reference is the frequency of the last 4 ns before the step, and the meter's spread is
# taken from second differences, which drop any slow drift left in it.
set reference_from [expr {$up - 4e-9}]
set quiet_from [expr {$up - 15e-9}]

set raw [fmeter::read_raw $file $::pos $::neg v(xdut.vref)]
set cycles [fmeter::cycles {*}[fmeter::differential $raw $::pos $::neg 15e-9]]

proc run_frequency {cycles first count} {
    set start [lindex $cycles $first 0]
    set end [lindex $cycles [expr {$first + $count - 1}] 1]
    return [list $end [expr {$count / ($end - $start)}]]
}

# FREQUENCY BEFORE THE STEP
set before {}
foreach cycle $cycles {
    if {[lindex $cycle 0] >= $reference_from && [lindex $cycle 1] <= $up} {
        lappend before $cycle
    }
}
set reference [fmeter::CycleFrequency $before]
figure f_before_mhz [expr {$reference / 1e6}]

set quiet {}
set count [llength $cycles]
for {set first 0} {$first + $span_cycles <= $count} {incr first $span_cycles} {
    lassign [run_frequency $cycles $first $span_cycles] end frequency
    if {[lindex $cycles $first 0] >= $quiet_from && $end <= $up} {
        lappend quiet $frequency
    }
}
if {[llength $quiet] < 3} {
    error "supply_step: fewer than three runs of $span_cycles cycles before the step"
}
set spread 0.0
foreach previous [lrange $quiet 0 end-2] current [lrange $quiet 1 end-1] next [lrange $quiet 2 end] {
    set spread [expr {max($spread, abs($current - 0.5 * ($previous + $next)))}]
}
figure meter_spread_mhz [expr {$spread / 1e6}]

# FREQUENCY AFTER THE STEPS
# Every run of cycles whose last cycle ends after the first step counts.
set up_worst 0.0
set down_worst 0.0
set runs 0
for {set first 0} {$first + $span_cycles <= $count} {incr first} {
    lassign [run_frequency $cycles $first $span_cycles] end frequency
    if {$end <= $up} {
        continue
    }
    incr runs
    set deviation [expr {$frequency - $reference}]
    if {$end <= $down} {
        if {abs($deviation) > abs($up_worst)} { set up_worst $deviation }
    } elseif {abs($deviation) > abs($down_worst)} {
        set down_worst $deviation
    }
}
if {$runs == 0} {
    error "supply_step: no whole cycles after the step at $step_up_ns ns"
}
figure f_after_up_mhz [expr {$up_worst / 1e6}]
figure f_after_down_mhz [expr {$down_worst / 1e6}]
figure mhz_per_v [expr {max(abs($up_worst), abs($down_worst)) / 1e6 / ($step_mv * 1e-3)}]

# SWING AFTER THE STEPS
set least {}
foreach cycle $cycles {
    if {[lindex $cycle 0] >= $up} {
        lappend least [lindex $cycle 0] [lindex $cycle 2]
    }
}
figure swing_min_mv [expr {1e3 * [lindex [fmeter::worst least $least] 0]}]

# VREF AGAINST ITS LEVEL BEFORE THE STEP
set times [dict get $raw time]
set levels [dict get $raw v(xdut.vref)]
set window_times {}
set window_levels {}
foreach t $times v $levels {
    if {$t >= $reference_from && $t <= $up} {
        lappend window_times $t
        lappend window_levels $v
    }
}
set vref_before [fmeter::Mean $window_times $window_levels]
set excursion 0.0
foreach t $times v $levels {
    if {$t > $up} {
        set excursion [expr {max($excursion, abs($v - $vref_before))}]
    }
}
figure vref_excursion_pct [expr {100.0 * $excursion / $vref_before}]
report_vref [list $file] $reference_from $up

# VCE OVER THE TRANSIENT
lassign [vce_max $file 1e-15] peak pair
figure vce_max_v $peak
puts "vce_max at $pair"
