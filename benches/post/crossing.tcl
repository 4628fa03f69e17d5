source [file join [file dirname [info script]] common.tcl]

set file [run_file crossing.raw]
set raw [fmeter::read_raw $file $::pos $::neg]
lassign [fmeter::differential $raw $::pos $::neg] times values

# A run that does not oscillate prints no frequency, and its swing is half the
# peak-to-peak value of what is left in the window.
if {[catch {fmeter::frequency {*}[fmeter::differential $raw $::pos $::neg $::window_from $::window_to]} frequency]} {
    puts "no oscillation: $frequency"
} else {
    figure f_mhz [expr {$frequency / 1e6}]
}
figure swing_mv [expr {1e3 * [fmeter::window_swing $times $values $::window_from $::window_to]}]
figure vce_max_v [lindex [vce_max $file 1e-15] 0]
report_vref [list $file]
