source [file join [file dirname [info script]] common.tcl]

set name [expr {$argc ? [lindex $argv 0] : "wakeup"}]
set file [run_file $name.raw]
set channel [open [run_file run.log]]
set text [read $channel]
close $channel
if {![regexp {en_on_ns = (\S+)} $text -> on]} {
    error "$name: the EN edge is not in run.log"
}
set on [expr {$on * 1e-9}]

# A deck that starts with EN low prints no en_off_ns, and its VCE counts from the start
set off 0
if {[regexp {en_off_ns = (\S+)} $text -> off]} {
    set off [expr {$off * 1e-9}]
}

set raw [fmeter::read_raw $file $::pos $::neg]
set signal [fmeter::differential $raw $::pos $::neg]
set end [lindex [dict get $raw time] end]
set settled [expr {[fmeter::window_swing {*}$signal [expr {$end - 10e-9}] $end] * 1e3}]
if {$settled < 100} {
    error "$name: the oscillation has not come back by [format %.0f [expr {$end * 1e9}]] ns"
}

# RESTART
figure t90_ns [expr {[fmeter::t90 {*}$signal $on] * 1e9}]
set peak 0.0
foreach {t amplitude} [fmeter::envelope {*}$signal] {
    if {$t > $on} {
        set peak [expr {max($peak, $amplitude)}]
    }
}
figure peak_mv [expr {$peak * 1e3}]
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
