source [file join [file dirname [info script]] common.tcl]

set file [run_file step.raw]
set channel [open [run_file run.log]]
set text [read $channel]
close $channel
if {![regexp {step_up_ns = (\S+)} $text -> up] || ![regexp {step_down_ns = (\S+)} $text -> down]} {
    error "step: the step times are not in run.log"
}

# SWING 30 NS AFTER EACH STEP
set raw [fmeter::read_raw $file $::pos $::neg]
set signal [fmeter::differential $raw $::pos $::neg]
set swings {}
foreach {label step} [list up [expr {$up * 1e-9}] down [expr {$down * 1e-9}]] {
    set swing [expr {1e3 * [fmeter::swing_after {*}$signal $step 30e-9 10e-9]}]
    figure swing_after_${label}_mv $swing
    lappend swings $label $swing
}
figure swing_min_mv [lindex [fmeter::worst least $swings] 0]

# VCE OVER THE TRANSIENT
# The operating point (t = 0) holds the bandgap nodes, so the maximum starts after it.
lassign [vce_max $file 1e-15] peak pair
figure vce_max_v $peak
puts "vce_max at $pair"
figure vce_after_up_v [lindex [vce_max $file [expr {$up * 1e-9}] [expr {$down * 1e-9}]] 0]
figure vce_after_down_v [lindex [vce_max $file [expr {$down * 1e-9}]] 0]

report_vref [list $file] [expr {($up - 10) * 1e-9}] [expr {$up * 1e-9}]
