source [file join [file dirname [info script]] common.tcl]

set points {1.32 1.512 1.704 1.896 2.088 2.28}
set frequencies {}
set files {}
foreach vf $points {
    lappend files [run_file gain_vf$vf.raw]
    set result [fmeter::measure [run_file gain_vf$vf.raw] $::pos $::neg $::window_from $::window_to]
    lappend frequencies [dict get $result f_hz]
}

# five gains between neighbouring points
set gains {}
for {set i 0} {$i < 5} {incr i} {
    set df [expr {[lindex $frequencies $i+1] - [lindex $frequencies $i]}]
    set dv [expr {[lindex $points $i+1] - [lindex $points $i]}]
    lappend gains [expr {$df / $dv / 1e6}]
}
set mean [expr {[tcl::mathop::+ {*}$gains] / 5.0}]
set deviations {}
foreach gain $gains {
    lappend deviations point [expr {100.0 * abs($gain - $mean) / abs($mean)}]
}
figure gain_mean_mhz_per_v $mean
figure deviation_pct [lindex [fmeter::worst greatest $deviations] 0]
report_vref $files
