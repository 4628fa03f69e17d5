source [file join [file dirname [info script]] common.tcl]

set raw [fmeter::read_raw [run_file setpoint.raw] $::pos $::neg]
set signal [fmeter::differential $raw $::pos $::neg]
figure ringing_pct [fmeter::ringing {*}$signal 50e-9]
set before [fmeter::differential $raw $::pos $::neg 40e-9 50e-9]
set after [fmeter::differential $raw $::pos $::neg 100e-9 110e-9]
figure swing_before_mv [expr {[fmeter::swing {*}$before] * 1e3}]
figure swing_after_mv [expr {[fmeter::swing {*}$after] * 1e3}]
report_vref [list [run_file setpoint.raw]] 50e-9 110e-9
