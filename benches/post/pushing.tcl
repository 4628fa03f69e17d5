source [file join [file dirname [info script]] common.tcl]

foreach run {a b} {
    set result [fmeter::measure [run_file pushing_$run.raw] $::pos $::neg $::window_from $::window_to]
    lappend frequencies [dict get $result f_hz]
}
set channel [open [run_file run.log]]
set text [read $channel]
close $channel
if {![regexp {supply_a_v = (\S+)} $text -> supplyA] || ![regexp {supply_b_v = (\S+)} $text -> supplyB]} {
    error "pushing: the supplies are not in run.log"
}
set slope [expr {([lindex $frequencies 1] - [lindex $frequencies 0]) / ($supplyB - $supplyA) / 1e6}]
figure mhz_per_v [expr {abs($slope)}]
report_vref [list [run_file pushing_a.raw] [run_file pushing_b.raw]]
