source [file join [file dirname [info script]] common.tcl]

set file [run_file powerup.raw]
set raw [fmeter::read_raw $file $::pos $::neg]
set signal [fmeter::differential $raw $::pos $::neg]
set end [lindex [dict get $raw time] end]

figure vce_max_v [lindex [vce_max $file] 0]
figure swing_final_mv [expr {[fmeter::window_swing {*}$signal [expr {$end - 10e-9}] $end] * 1e3}]

# SWING AFTER IT FIRST PASSES 300 MV
# The least swing is taken over 2 ns windows, so a stretch in which the oscillation has died
# counts as a window of its own and is not hidden inside one long cycle.
set passed {}
foreach {t amplitude} [fmeter::envelope {*}$signal] {
    if {$amplitude >= 0.3} {
        set passed $t
        break
    }
}
if {$passed eq ""} {
    puts "the swing never reaches 300 mV"
} else {
    figure t300_ns [expr {$passed * 1e9}]
    set least {}
    for {set from $passed} {$from + 2e-9 <= $end} {set from [expr {$from + 2e-9}]} {
        set swing [fmeter::window_swing {*}$signal $from [expr {$from + 2e-9}]]
        if {$least eq "" || $swing < [lindex $least 0]} {
            set least [list $swing $from]
        }
    }
    figure swing_after_mv [expr {[lindex $least 0] * 1e3}]
    figure least_at_ns [expr {[lindex $least 1] * 1e9}]
}

report_vref [list $file] [expr {$end - 10e-9}] $end
