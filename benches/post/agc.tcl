source [file join [file dirname [info script]] common.tcl]

set raw [fmeter::read_raw [run_file agc.raw] $::pos $::neg]
set signal [fmeter::differential $raw $::pos $::neg]
figure ringing_pct [fmeter::ringing {*}$signal 50e-9]
set final [fmeter::differential $raw $::pos $::neg 100e-9 110e-9]
figure swing_after_mv [expr {[fmeter::swing {*}$final] * 1e3}]
report_vref [list [run_file agc.raw]] 50e-9 110e-9
