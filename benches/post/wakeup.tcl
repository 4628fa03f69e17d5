source [file join [file dirname [info script]] common.tcl]

set name [expr {$argc ? [lindex $argv 0] : "wakeup"}]
set file [run_file $name.raw]
set on [log_value en_on_ns]
if {$on eq ""} {
    error "$name: the EN edge is not in run.log"
}
set on [expr {$on * 1e-9}]

# A deck that starts with EN low prints no en_off_ns, and its VCE counts from the start
set off [log_value en_off_ns]
set off [expr {$off eq "" ? 0 : $off * 1e-9}]

set raw [fmeter::read_raw $file $::pos $::neg]
set end [check_end $raw]
set signal [fmeter::differential $raw $::pos $::neg]

# RESTART
# A run that has not come back prints no t90, so its row fails while VCE is still judged
set settled [expr {[fmeter::window_swing {*}$signal [expr {$end - 10e-9}] $end] * 1e3}]
if {$settled >= 100} {
    figure t90_ns [expr {[fmeter::t90 {*}$signal $on] * 1e9}]
} else {
    puts "no oscillation: [format %.1f $settled] mV over the last 10 ns"
}
figure peak_mv [expr {[peak_after {*}$signal $on] * 1e3}]
figure swing_mv $settled
if {$off > 0} {
    figure swing_before_mv [expr {[fmeter::window_swing {*}$signal [expr {$off - 10e-9}] $off] * 1e3}]
}

# VCE FROM EN LOW
# A deck that starts from its operating point holds the bandgap nodes at t = 0, so the count
# starts just after it.
lassign [vce_max $file [expr {max($off, 1e-15)}]] vce pair
figure vce_max_v $vce
puts "vce_max at $pair"

# VREF
# A run that starts with EN low gives VREF just before the edge as well as at its end
if {$off == 0} {
    figure vref_enable_pct [dict get [vref_window $file [expr {$on - 5e-9}] $on] error_pct]
}
report_vref [list $file] [expr {$end - 10e-9}] $end
