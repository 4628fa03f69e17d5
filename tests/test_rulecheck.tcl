set checker [file join $::root tools rulecheck.py]

# GDS WRITER
# Boxes only, in um, on a 1 nm database unit.
proc gds_real {value} {
    set exponent 0
    while {$value >= 1.0} { set value [expr {$value / 16.0}]; incr exponent }
    while {$value < 0.0625} { set value [expr {$value * 16.0}]; incr exponent -1 }
    set mantissa [expr {wide(round($value * (2 ** 56)))}]
    set bytes [binary format c [expr {64 + $exponent}]]
    for {set shift 48} {$shift >= 0} {incr shift -8} {
        append bytes [binary format c [expr {($mantissa >> $shift) & 0xff}]]
    }
    return $bytes
}

proc gds_record {type data} {
    return [binary format Su [expr {4 + [string length $data]}]][binary format H4 $type]$data
}

proc gds_string {text} {
    if {[string length $text] % 2} { append text \0 }
    return $text
}

# boxes: list of {layer datatype x1 y1 x2 y2}
proc write_gds {path boxes} {
    set date [binary format S12 {125 1 1 0 0 0 125 1 1 0 0 0}]
    set data [gds_record 0002 [binary format S 600]]
    append data [gds_record 0102 $date]
    append data [gds_record 0206 [gds_string CASE]]
    append data [gds_record 0305 [gds_real 1e-3][gds_real 1e-9]]
    append data [gds_record 0502 $date]
    append data [gds_record 0606 [gds_string top]]
    foreach box $boxes {
        lassign $box layer datatype x1 y1 x2 y2
        set points {}
        foreach {x y} [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {
            lappend points [expr {round($x * 1000)}] [expr {round($y * 1000)}]
        }
        append data [gds_record 0800 ""]
        append data [gds_record 0D02 [binary format S $layer]]
        append data [gds_record 0E02 [binary format S $datatype]]
        append data [gds_record 1003 [binary format I* $points]]
        append data [gds_record 1100 ""]
    }
    append data [gds_record 0700 ""]
    append data [gds_record 0400 ""]
    set chan [open $path wb]
    puts -nonewline $chan $data
    close $chan
    return $path
}

proc rulecheck {args} {
    global env checker
    if {![info exists env(PYTHON_EXE)]} {
        error "PYTHON_EXE is not set, so the rule check can't run"
    }
    set status 0
    set errors [file join $::tmpdir stderr.txt]
    try {
        set output [exec $env(PYTHON_EXE) $checker {*}$args 2> $errors]
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
        set output [string trimright [regsub {child process exited abnormally$} $message ""] \n]
    }
    set chan [open $errors r]
    set stderr [string trimright [read $chan] \n]
    close $chan
    return [dict create status $status stdout $output stderr $stderr]
}

proc failures {run} {
    set lines {}
    foreach line [split [dict get $run stdout] \n] {
        if {[regexp {^\S+ at \(} $line]} { lappend lines $line }
    }
    return $lines
}

# CASE LAYOUTS
# N+ active 8 um below a contacted tie
set nearTie {
    {1 0 0 0 5 2}
    {1 0 0 10 5 11} {14 0 -0.1 9.9 5.1 11.1} {6 0 1 10.42 1.16 10.58}
}
# Wide lines at legal spaces, a short run at a narrow space, narrow lines at 0.22 um
set legalMetal {
    {8 0 0 20 20 20.5} {8 0 0 20.75 20 20.95}
    {8 0 0 22 20 22.5} {8 0 5 22.7 5.8 22.9}
    {10 0 0 30 20 30.5} {10 0 0 30.74 20 30.94}
    {10 0 0 32 20 32.2} {10 0 0 32.42 20 32.62}
    {134 0 0 40 60 46} {134 0 0 51.5 60 53.5}
}

case rulecheck.clean {
    set gds [write_gds [file join $::tmpdir clean.gds] [concat $nearTie $legalMetal]]
    set run [rulecheck $gds]
    expect_equal [dict get $run status] 0 "exit status"
    set values [parse_output [dict get $run stdout]]
    expect_equal [dict get $values lu_b_failures] 0 lu_b_failures
    expect_equal [dict get $values wide_spacing_failures] 0 wide_spacing_failures
    expect_equal [failures $run] {} failures
}

case rulecheck.lu_b_far_end {
    # a 40 um strip with its tie at one end: only the far part fails
    set gds [write_gds [file join $::tmpdir far.gds] {
        {1 0 0 0 40 2}
        {1 0 0 4 5 5} {14 0 -0.1 3.9 5.1 5.1} {6 0 1 4.42 1.16 4.58}
    }]
    set run [rulecheck $gds]
    expect_equal [dict get $run status] 1 "exit status"
    expect_equal [dict get [parse_output [dict get $run stdout]] lu_b_failures] 1 lu_b_failures
    set line [lindex [failures $run] 0]
    if {![regexp {^LU\.b at \(([-0-9.]+), ([-0-9.]+)\)} $line -> x y] || $x < 25.0} {
        error "failure not at the far end: $line"
    }
}

case rulecheck.lu_b_tie_without_contact {
    set gds [write_gds [file join $::tmpdir nocontact.gds] {
        {1 0 0 0 5 2}
        {1 0 0 10 5 11} {14 0 -0.1 9.9 5.1 11.1}
    }]
    set run [rulecheck $gds]
    expect_equal [dict get $run status] 1 "exit status"
    expect_equal [dict get [parse_output [dict get $run stdout]] lu_b_failures] 1 lu_b_failures
}

case rulecheck.metal1_wide_space {
    set gds [write_gds [file join $::tmpdir m1.gds] {{8 0 0 0 20 0.5} {8 0 0 0.7 20 0.9}}]
    set run [rulecheck $gds]
    expect_equal [dict get $run status] 1 "exit status"
    set line [lindex [failures $run] 0]
    if {![string match "M1.e at *Metal1 space 0.200 um*needs 0.22 um" $line]} {
        error "unexpected failure line: $line"
    }
}

case rulecheck.metal3_wide_space {
    set gds [write_gds [file join $::tmpdir m3.gds] {{30 0 0 0 20 0.5} {30 0 0 0.72 20 0.92}}]
    set run [rulecheck $gds]
    expect_equal [dict get $run status] 1 "exit status"
    expect_equal [llength [failures $run]] 1 "failure count"
    if {![string match "M3.e at *space 0.220 um*" [lindex [failures $run] 0]]} {
        error "unexpected failure line: [lindex [failures $run] 0]"
    }
}

case rulecheck.metal4_very_wide_space {
    # 0.5 um is legal beside a 0.4 um line but not beside a 12 um one over 12 um
    set gds [write_gds [file join $::tmpdir m4.gds] {{50 0 0 0 12 12} {50 0 12.5 0 13 12}}]
    set run [rulecheck $gds]
    expect_equal [dict get $run status] 1 "exit status"
    if {![string match "M4.f at *space 0.500 um*needs 0.6 um" [lindex [failures $run] 0]]} {
        error "unexpected failure line: [lindex [failures $run] 0]"
    }
}

case rulecheck.topmetal2_wide_space {
    set gds [write_gds [file join $::tmpdir tm2.gds] {{134 0 0 0 60 6} {134 0 0 10.5 60 12.5}}]
    set run [rulecheck $gds]
    expect_equal [dict get $run status] 1 "exit status"
    if {![string match "TM2.bR at *space 4.500 um*needs 5 um" [lindex [failures $run] 0]]} {
        error "unexpected failure line: [lindex [failures $run] 0]"
    }
}

case rulecheck.missing_file {
    set run [rulecheck [file join $::tmpdir absent.gds]]
    expect_equal [dict get $run status] 2 "exit status"
    expect_equal [dict get $run stdout] "" stdout
    if {![string match "rulecheck: *no such file" [dict get $run stderr]]} {
        error "stderr is \"[dict get $run stderr]\""
    }
}
