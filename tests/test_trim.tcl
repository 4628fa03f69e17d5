source [file join $::root tools trim.tcl]

set trimTool [file join $::root tools trim.tcl]
set unitParams [file join $::root tests cases trim_unit.params]
set planParams [file join $::root tests cases trim_plan.params]
set staleParams [file join $::root tests cases trim_first_landing.params]

proc trim_run {args} {
    set run [run_tool $::trimTool {*}$args]
    if {[dict get $run status] != 0} {
        error "trim.tcl $args failed: [dict get $run stderr]"
    }
    return [parse_output [dict get $run stdout]]
}

# KNOWN ANSWERS
# trim_unit.params has 4 pi^2 L = 1e-6, so f/GHz = 1/sqrt(C/pF), bits of 0.1,
# 0.2 and 0.4 pF, tuning of -0.2 and +0.2 pF, a 1 GHz target and a band of
# 0.95 to 1.05 GHz, which a code covers for C from 0.908 to 1.107 pF. A code with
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
    # 2 GHz at code 0 is a 0.25 pF tank, every code centres above 1 GHz and code 7 still covers
    expect_equal [dict get [trim_run 2e9 0 --params $unitParams] code] 7 "code for 2 GHz"
    expect_equal [dict get [trim_run 3.05e9 0 --params $planParams] code] 7 "code for 3.05 GHz, plan values"
}

case trim.low_fmeas_takes_code0 {
    # 1/sqrt(1.78) GHz at code 7 is a 1.08 pF tank at code 0, which centres below 1 GHz
    # and still covers, with fmin = 1/sqrt(1.28) GHz and fmax = 1/sqrt(0.88) GHz
    set values [trim_run [format %.17g [expr {1e9 / sqrt(1.78)}]] 7 --params $unitParams]
    expect_equal [dict get $values code] 0 "code for a 1.08 pF tank"
    expect_close [dict get $values fmin_mhz] 883.8835 1e-6 fmin_mhz
    expect_close [dict get $values fmax_mhz] 1066.0036 1e-6 fmax_mhz
    expect_equal [dict get [trim_run 2.179e9 7 --params $planParams] code] 0 "code for 2.179 GHz, plan values"
}

# OUT OF REACH
# The first landing's parameters at 2.2 GHz, code 0: code 0 is the best-centred code and
# reaches only 2071.6 to 2330.6 MHz.

case trim.first_landing_out_of_reach {
    expect_tool_error 1 "trim: no code covers 2400.0 to 2600.0 MHz for FMEAS 2.2e9 Hz at code 0*code 0 reaches 2071.6 to 2330.6 MHz" \
        $trimTool 2.2e9 0 --params $staleParams
    set values [trim_run 2.46e9 4 --params $staleParams]
    expect_equal [dict get $values code] 3 "code for 2.46 GHz at code 4"
}

case trim.bank_ends_out_of_reach {
    # a 3.3 pF tank at code 0 and a 0.25 pF one at code 7 are beyond both ends
    expect_tool_error 1 "trim: no code covers 950.0 to 1050.0 MHz*best-centred code 0*" $trimTool 0.5e9 7 --params $unitParams
    expect_tool_error 1 "trim: no code covers 950.0 to 1050.0 MHz*best-centred code 7*" $trimTool 4e9 0 --params $unitParams
    expect_tool_error 1 "trim: no code covers 2400.0 to 2600.0 MHz*best-centred code 7*" $trimTool 3.2e9 0 --params $planParams
    expect_error {trim::choose 0.5e9 7 $unitParams} "*no code covers*"
}

case trim.just_inside_and_outside {
    # Code 0 covers the band for a base of 0.908 to 1.107 pF. Measured at code 0 the
    # base is 1/f^2, so 1.10 pF passes and 1.115 pF fails.
    expect_equal [dict get [trim_run [format %.17g [expr {1e9 / sqrt(1.10)}]] 0 --params $unitParams] code] 0 "code for 1.10 pF"
    expect_tool_error 1 "trim: no code covers*" $trimTool [format %.17g [expr {1e9 / sqrt(1.115)}]] 0 --params $unitParams
}

# CONSISTENCY
# A synthetic tank measured at each code in turn must give the same choice, or fail the
# same way when it is out of reach.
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
                if {[catch {trim::choose [tank_frequency $params $base $code] $code $params} result]} {
                    if {![string match "*no code covers*" $result]} {
                        error $result
                    }
                    lappend chosen none
                } else {
                    lappend chosen [dict get $result code]
                }
            }
            if {[llength [lsort -unique $chosen]] != 1} {
                error "[file tail $file], base $base: codes $chosen"
            }
            lappend codes [lindex $chosen 0]
        }
        # the bases must span the bank, or the check proves little
        if {[llength [lsearch -all -inline -not [lsort -unique $codes] none]] < 3} {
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
    set chan [open [file join $::tmpdir swapped_band.params] w]
    puts -nonewline $chan [string map {"f_band_low_hz   0.95e9" "f_band_low_hz   1.05e9" "f_band_high_hz  1.05e9" "f_band_high_hz  0.95e9"} $text]
    close $chan
    expect_tool_error 1 "trim: f_band_low_hz must be*" $trimTool 1e9 0 --params [file join $::tmpdir swapped_band.params]
    expect_error {trim::choose 2.46e9 4 [file join $::tmpdir no_bit1.params]} "*missing c_bit1_f*"
}

case trim.default_params {
    set values [trim_run 2.46e9 4]
    expect_equal [dict keys $values] {code fmin_mhz fmax_mhz} lines
}
