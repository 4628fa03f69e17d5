source [file join [file dirname [info script]] common.tcl]

set file [run_file powerup.raw]
set raw [fmeter::read_raw $file $::pos $::neg]
set end [check_end $raw]
set signal [fmeter::differential $raw $::pos $::neg]

figure vce_max_v [lindex [vce_max $file] 0]
figure swing_final_mv [expr {[fmeter::window_swing {*}$signal [expr {$end - 10e-9}] $end] * 1e3}]

# SWING AFTER IT FIRST PASSES 300 MV
set least [least_swing_after {*}$signal 0.3 2e-9]
if {[llength $least]} {
    lassign $least swing from passed
    figure t300_ns [expr {$passed * 1e9}]
    figure swing_after_mv [expr {$swing * 1e3}]
    figure least_at_ns [expr {$from * 1e9}]
} else {
    puts "the swing never reaches 300 mV"
}

report_vref [list $file] [expr {$end - 10e-9}] $end
