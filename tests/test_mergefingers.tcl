set ::mergeTool [file join $::root tools mergefingers.tcl]
set ::fingers [file join $::root tests cases fingers.spice]

proc merged_lines {} {
    set out [file join $::tmpdir merged.spice]
    set run [run_tool $::mergeTool $::fingers $out]
    if {[dict get $run status] != 0} {
        error "exit [dict get $run status]: [dict get $run stderr]"
    }
    set fd [open $out]
    set lines [split [string trim [read $fd]] \n]
    close $fd
    return $lines
}

case mergefingers.groups {
    set lines [merged_lines]
    set mos [lsearch -all -inline -regexp $lines {sg13_hv_}]
    expect_equal [llength $mos] 3 "MOS devices after the merge"
    # the mirrored finger X1 joins X0 and X2; X3 has other areas and stays apart
    expect_equal [lindex [lsearch -inline -regexp $mos {^X0 }] end] m=3 "multiplier of the group"
    expect_equal [lindex [lsearch -inline -regexp $mos {^X3 }] end] m=1 "multiplier of the odd finger"
    expect_equal [lindex [lsearch -inline -regexp $mos {^X4 }] end] m=1 "multiplier of the PMOS"
}

case mergefingers.keeps_other_lines {
    set lines [merged_lines]
    foreach line {"X5 D G S B npn13g2 nx=1" "Cw0 D S 1.5e-15" ".subckt cell D G S B" ".ends cell"} {
        if {$line ni $lines} {error "lost: $line"}
    }
    if {![string match "* Written by tools/mergefingers.tcl *" [lindex $lines 0]]} {
        error "first line does not name its generator: [lindex $lines 0]"
    }
}

case mergefingers.mirrored_geometry {
    # a mirrored finger with unequal areas turns its areas with its terminals
    set in [file join $::tmpdir mirrored.spice]
    set fd [open $in w]
    puts $fd "X0 A G B 0 sg13_hv_nmos ad=1.7p as=0.95p pd=10.68u ps=5.38u w=5u l=1u"
    puts $fd "X1 B G A 0 sg13_hv_nmos ad=0.95p as=1.7p pd=5.38u ps=10.68u w=5u l=1u"
    close $fd
    set out [file join $::tmpdir mirrored_out.spice]
    set run [run_tool $::mergeTool $in $out]
    expect_equal [dict get $run status] 0 "exit status"
    set fd [open $out]
    set text [read $fd]
    close $fd
    expect_equal [llength [regexp -all -inline {sg13_hv_nmos} $text]] 1 "devices"
    if {![regexp {m=2} $text]} {error "no m=2 in: $text"}
}

case mergefingers.refuses_continuation {
    set in [file join $::tmpdir continued.spice]
    set fd [open $in w]
    puts $fd "X0 A G B 0 sg13_hv_nmos w=5u"
    puts $fd "+ l=1u"
    close $fd
    expect_tool_error 1 "*continuation*" $::mergeTool $in [file join $::tmpdir x.spice]
}

case mergefingers.refuses_multiplier {
    set in [file join $::tmpdir multiplied.spice]
    set fd [open $in w]
    puts $fd "X0 A G B 0 sg13_hv_nmos w=5u l=1u m=2"
    close $fd
    expect_tool_error 1 "*already has m*" $::mergeTool $in [file join $::tmpdir x.spice]
}

case mergefingers.missing_input {
    expect_tool_error 1 "*can't read*" $::mergeTool [file join $::tmpdir none.spice] [file join $::tmpdir x.spice]
}
