source [file join $::root tools trim.tcl]

set trimTool [file join $::root tools trim.tcl]
set unitParams [file join $::root tests cases trim_unit.params]
set planParams [file join $::root tests cases trim_plan.params]

proc trim_run {args} {
    set run [run_tool $::trimTool {*}$args]
    if {[dict get $run status] != 0} {
        error "trim.tcl $args failed: [dict get $run stderr]"
    }
    return [parse_output [dict get $run stdout]]
}

# KNOWN ANSWERS
# trim_unit.params has 4 pi^2 L = 1e-6, so f/GHz = 1/sqrt(C/pF), bits of 0.1,
# 0.2 and 0.4 pF, tuning of -0.2 and +0.2 pF and a 1 GHz target. A code with
# capacitance C has fmin fmax = 1/sqrt((C - 0.2)(C + 0.2)), so its log distance
# is |ln(C^2 - 0.04)| / 4.
#
# 1 GHz at code 0: C_total = 1 pF, base = 1 pF
#   code 0: C = 1.0, ln(0.96)/4 = -0.01021, distance 0.01021
#   code 1: C = 1.1, ln(1.17)/4 = 0.03925
#   -> code 0, fmin = 1/sqrt(1.2) = 912.8709 MHz, fmax = 1/sqrt(0.8) = 1118.0340 MHz
#
# 1/sqrt(0.96) GHz at code 3: C_total = 0.96 pF, base = 0.96 - 0.1 - 0.2 = 0.66 pF
#   code 3: C = 0.96, ln(0.8816)/4 = -0.03150
#   code 4: C = 1.06, ln(1.0836)/4 = 0.02007
#   code 5: C = 1.16, ln(1.3056)/4 = 0.06667
#   -> code 4, fmin = 1/sqrt(1.26) = 890.8708 MHz, fmax = 1/sqrt(0.86) = 1078.3277 MHz
# Centring f at mid VF instead would take code 3 (|ln(1/sqrt(0.96))| = 0.0204
# against 0.0291 for code 4), so this case tells the two rules apart.

case trim.known_code0 {
    set result [trim::choose 1e9 0 [trim::read_params $unitParams]]
    expect_equal [dict get $result code] 0 code
    expect_close [dict get $result fmin_hz] 912.8709e6 1e-6 fmin
    expect_close [dict get $result fmax_hz] 1118.0340e6 1e-6 fmax
}

case trim.known_geometric_centre {
    set fmeas [expr {1e9 / sqrt(0.96)}]
    set result [trim::choose $fmeas 3 $unitParams]
    expect_equal [dict get $result code] 4 code
    expect_close [dict get $result fmin_hz] 890.8708e6 1e-6 fmin
    expect_close [dict get $result fmax_hz] 1078.3277e6 1e-6 fmax
}

case trim.command_line {
    set values [trim_run [format %.17g [expr {1e9 / sqrt(0.96)}]] 3 --params $unitParams]
    expect_equal [dict keys $values] {code fmin_mhz fmax_mhz} lines
    expect_equal [dict get $values code] 4 code
    expect_close [dict get $values fmin_mhz] 890.8708 1e-6 fmin_mhz
    expect_close [dict get $values fmax_mhz] 1078.3277 1e-6 fmax_mhz
}

# BANK ENDS

case trim.high_fmeas_takes_code7 {
    # 2 GHz at code 0 is a 0.25 pF tank, every code centres above 1 GHz
    expect_equal [dict get [trim_run 2e9 0 --params $unitParams] code] 7 "code for 2 GHz"
    expect_equal [dict get [trim_run 3.2e9 0 --params $planParams] code] 7 "code for 3.2 GHz, plan values"
}

case trim.low_fmeas_takes_code0 {
    # 0.5 GHz at code 7 is a 4 pF tank, every code centres below 1 GHz
    expect_equal [dict get [trim_run 0.5e9 7 --params $unitParams] code] 0 "code for 0.5 GHz"
    expect_equal [dict get [trim_run 1.9e9 7 --params $planParams] code] 0 "code for 1.9 GHz, plan values"
}

# CONSISTENCY
# A synthetic tank measured at each code in turn must give the same choice.
proc tank_frequency {params base code} {
    set capacitance [expr {$base + [trim::BankCapacitance $params $code]}]
    return [expr {1.0 / (2 * acos(-1) * sqrt([dict get $params l_tank_h] * $capacitance))}]
}

case trim.any_measured_code {
    foreach file [list $unitParams $planParams] bases {{0.45e-12 0.66e-12 0.83e-12 1.0e-12 1.3e-12} {0.9e-12 1.05e-12 1.16e-12 1.3e-12 1.45e-12}} {
        set params [trim::read_params $file]
        set codes {}
        foreach base $bases {
            set chosen {}
            for {set code 0} {$code < 8} {incr code} {
                lappend chosen [dict get [trim::choose [tank_frequency $params $base $code] $code $params] code]
            }
            if {[llength [lsort -unique $chosen]] != 1} {
                error "[file tail $file], base $base: codes $chosen"
            }
            lappend codes [lindex $chosen 0]
        }
        # the bases must span the bank, or the check proves little
        if {[llength [lsort -unique $codes]] < 3} {
            error "[file tail $file]: bases only reach codes $codes"
        }
    }
}

# BAD INPUT

case trim.missing_fmeas {
    expect_tool_error 1 "trim: FMEAS is missing*" $trimTool
    expect_tool_error 1 "trim: FMEAS is missing*" $trimTool "" 4
}

case trim.bad_fmeas {
    expect_tool_error 1 "trim: FMEAS must be*\"-2.46e9\"*" $trimTool -2.46e9 4
    expect_tool_error 1 "trim: FMEAS must be*\"0\"*" $trimTool 0 4
    expect_tool_error 1 "trim: FMEAS must be*\"fast\"*" $trimTool fast 4
    expect_tool_error 1 "trim: FMEAS must be*" $trimTool Inf 4
}

case trim.bad_code {
    foreach code {-1 8 2.5 x 07 ""} {
        set pattern [expr {$code eq "" ? "trim: CODE is missing*" : "trim: CODE must be*"}]
        expect_tool_error 1 $pattern $trimTool 2.46e9 $code
    }
    expect_tool_error 1 "trim: CODE is missing*" $trimTool 2.46e9
}

case trim.bad_params {
    set chan [open $unitParams r]
    set text [read $chan]
    close $chan
    set chan [open [file join $::tmpdir no_bit1.params] w]
    puts -nonewline $chan [regsub -line {^c_bit1_f.*$} $text ""]
    close $chan
    expect_tool_error 1 "trim: *missing c_bit1_f*" $trimTool 2.46e9 4 --params [file join $::tmpdir no_bit1.params]
    expect_tool_error 1 "trim: cannot read params file*" $trimTool 2.46e9 4 --params [file join $::tmpdir absent.params]
    expect_error {trim::choose 2.46e9 4 [file join $::tmpdir no_bit1.params]} "*missing c_bit1_f*"
}

case trim.default_params {
    set values [trim_run 2.46e9 4]
    expect_equal [dict keys $values] {code fmin_mhz fmax_mhz} lines
}
