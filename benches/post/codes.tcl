source [file join [file dirname [info script]] common.tcl]

set ok 0
set previous {}
foreach code {0 1 2 3 4 5 6 7} {
    set result [fmeter::measure [run_file codes_c$code.raw] $::pos $::neg $::window_from $::window_to]
    set f [expr {[dict get $result f_hz] / 1e6}]
    set swing [expr {[dict get $result swing_v] * 1e3}]
    figure f_code${code}_mhz $f
    figure swing_code${code}_mv $swing
    if {$swing >= 300 && ($previous eq "" || $f < $previous)} {
        incr ok
    }
    set previous $f
}
figure codes_ok $ok

set files {}
foreach code {0 1 2 3 4 5 6 7} {
    lappend files [run_file codes_c$code.raw]
}
report_vref $files
