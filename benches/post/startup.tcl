source [file join [file dirname [info script]] common.tcl]

set file [run_file startup.raw]
set raw [fmeter::read_raw $file $::pos $::neg]
set settled [fmeter::differential $raw $::pos $::neg 50e-9 55e-9]
if {[fmeter::swing {*}$settled] < 0.1} {
    error "startup: the oscillator has not started by 55 ns"
}
set t90 [fmeter::t90 {*}[fmeter::differential $raw $::pos $::neg] 12e-9]
figure t90_ns [expr {$t90 * 1e9}]
figure vce_max_v [lindex [vce_max $file] 0]
