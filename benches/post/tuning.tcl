source [file join [file dirname [info script]] common.tcl]

# codes to read, 0 and 7 unless given
set codes {0 7}
if {$argc} {
    set codes $argv
}

set ratios {}
set files {}
set swings {}
set peaks {}
foreach code $codes {
    set frequencies {}
    foreach vf {1.2 1.6 2.0 2.4} {
        set file [run_file tuning_c${code}_vf$vf.raw]
        lappend files $file
        set result [fmeter::measure $file $::pos $::neg $::window_from $::window_to]
        lappend frequencies [dict get $result f_hz]
        lappend swings c${code}_vf$vf [expr {[dict get $result swing_v] * 1e3}]
        lappend peaks c${code}_vf$vf [lindex [vce_max $file] 0]
        figure f_c${code}_vf${vf}_mhz [expr {[dict get $result f_hz] / 1e6}]
    }
    set ratio [expr {[tcl::mathfunc::max {*}$frequencies] / [tcl::mathfunc::min {*}$frequencies]}]
    figure ratio_code$code $ratio
    lappend ratios code$code $ratio
}
figure ratio_min [lindex [fmeter::worst least $ratios] 0]
figure swing_min_mv [lindex [fmeter::worst least $swings] 0]
figure vce_max_v [lindex [fmeter::worst greatest $peaks] 0]
report_vref $files
