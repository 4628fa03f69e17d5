source [file join [file dirname [info script]] common.tcl]

set file [run_file startup.raw]
set raw [fmeter::read_raw $file $::pos $::neg]
set settled [fmeter::differential $raw $::pos $::neg 80e-9 85e-9]
if {[fmeter::swing {*}$settled] < 0.1} {
    error "startup: the oscillator has not started by 85 ns"
}
set t90 [fmeter::t90 {*}[fmeter::differential $raw $::pos $::neg] 40e-9]
figure t90_ns [expr {$t90 * 1e9}]
figure vce_max_v [lindex [vce_max $file] 0]
