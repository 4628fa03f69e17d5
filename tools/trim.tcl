package require Tcl 8.6

namespace eval trim {
    variable directory [file dirname [file normalize [info script]]]
    variable keys {l_tank_h c_bit0_f c_bit1_f c_bit2_f c_tune_low_f c_tune_high_f f_target_hz f_band_low_hz f_band_high_hz}
}

proc trim::Fail {message} {
    throw {TRIM} "trim: $message"
}

# PARAMETERS

proc trim::read_params {file} {
    variable keys
    if {![file isfile $file] || [catch {open $file r} chan]} {
        Fail "cannot read params file $file"
    }
    set text [read $chan]
    close $chan

    set params [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*} $line ""]]
        if {$line eq ""} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S+)$} $line -> name value]} {
            Fail "$file:$number: expected \"name value\""
        }
        if {![string is double -strict $value]} {
            Fail "$file:$number: $name is not a number: \"$value\""
        }
        if {[dict exists $params $name]} {
            Fail "$file:$number: $name is given twice"
        }
        dict set params $name [expr {double($value)}]
    }
    foreach key $keys {
        if {![dict exists $params $key]} {
            Fail "$file: missing $key"
        }
    }
    return $params
}

proc trim::CheckParams {params} {
    variable keys
    foreach key $keys {
        if {![dict exists $params $key]} {
            Fail "params lack $key"
        }
    }
    dict with params {
        if {$l_tank_h <= 0 || $f_target_hz <= 0} {
            Fail "l_tank_h and f_target_hz must be positive"
        }
        if {$c_bit0_f < 0 || $c_bit1_f < 0 || $c_bit2_f < 0} {
            Fail "bank capacitances must not be negative"
        }
        if {$c_tune_low_f >= $c_tune_high_f} {
            Fail "c_tune_low_f must be below c_tune_high_f"
        }
        if {$f_band_low_hz <= 0 || $f_band_low_hz >= $f_band_high_hz} {
            Fail "f_band_low_hz must be positive and below f_band_high_hz"
        }
    }
}

# CODE CHOICE

proc trim::BankCapacitance {params code} {
    set total 0.0
    foreach bit {0 1 2} {
        if {$code & (1 << $bit)} {
            set total [expr {$total + [dict get $params c_bit${bit}_f]}]
        }
    }
    return $total
}

proc trim::Frequency {inductance capacitance} {
    return [expr {1.0 / (2.0 * acos(-1) * sqrt($inductance * $capacitance))}]
}

# params is a dict from read_params or the name of a params file. Returns a
# dict with the chosen code and its predicted fmin_hz and fmax_hz. A part whose
# best-centred code does not reach both edges of the band is an error.
proc trim::choose {fmeas code params} {
    if {[llength $params] == 1} {
        set params [read_params $params]
    }
    CheckParams $params
    if {$fmeas eq ""} {
        Fail "FMEAS is missing"
    }
    # string is double accepts Inf and NaN, both of which hold an n
    if {![string is double -strict $fmeas] || [string match -nocase *n* $fmeas] || $fmeas <= 0} {
        Fail "FMEAS must be a positive frequency in Hz, not \"$fmeas\""
    }
    if {$code eq ""} {
        Fail "CODE is missing"
    }
    if {![regexp {^[0-7]$} $code]} {
        Fail "CODE must be an integer from 0 to 7, not \"$code\""
    }

    set inductance [dict get $params l_tank_h]
    set target [dict get $params f_target_hz]
    set omega [expr {2.0 * acos(-1) * $fmeas}]
    set total [expr {1.0 / ($inductance * $omega * $omega)}]
    set base [expr {$total - [BankCapacitance $params $code]}]
    if {$base <= 0} {
        Fail "FMEAS $fmeas Hz at code $code leaves no tank capacitance outside the bank"
    }

    # a code whose low-VF capacitance is not positive has no range and is skipped
    set best {}
    for {set candidate 0} {$candidate < 8} {incr candidate} {
        set capacitance [expr {$base + [BankCapacitance $params $candidate]}]
        set low [expr {$capacitance + [dict get $params c_tune_low_f]}]
        set high [expr {$capacitance + [dict get $params c_tune_high_f]}]
        if {$low <= 0} {
            continue
        }
        set fmax [Frequency $inductance $low]
        set fmin [Frequency $inductance $high]
        set distance [expr {abs(log(sqrt($fmin * $fmax) / $target))}]
        if {$best eq "" || $distance < [dict get $best distance]} {
            set best [dict create code $candidate fmin_hz $fmin fmax_hz $fmax distance $distance]
        }
    }
    if {$best eq ""} {
        Fail "no code has a tuning range for FMEAS $fmeas Hz at code $code"
    }
    set low [dict get $params f_band_low_hz]
    set high [dict get $params f_band_high_hz]
    if {[dict get $best fmin_hz] > $low || [dict get $best fmax_hz] < $high} {
        Fail [format "no code covers %.1f to %.1f MHz for FMEAS %s Hz at code %s, the best-centred code %d reaches %.1f to %.1f MHz" \
            [expr {$low / 1e6}] [expr {$high / 1e6}] $fmeas $code [dict get $best code] \
            [expr {[dict get $best fmin_hz] / 1e6}] [expr {[dict get $best fmax_hz] / 1e6}]]
    }
    return $best
}

# COMMAND LINE

proc trim::main {arguments} {
    variable directory
    set params [file join $directory trim.params]
    set positional {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments argument]
        if {$argument eq "--params"} {
            if {![llength $arguments]} {
                Fail "--params needs a file"
            }
            set arguments [lassign $arguments params]
        } elseif {[string match --* $argument]} {
            Fail "unknown option \"$argument\""
        } else {
            lappend positional $argument
        }
    }
    if {[llength $positional] > 2} {
        Fail "usage: trim.tcl FMEAS CODE \[--params FILE\]"
    }
    lassign $positional fmeas code
    set result [choose $fmeas $code [read_params $params]]
    return [join [list \
        "code = [dict get $result code]" \
        "fmin_mhz = [format %#.9g [expr {[dict get $result fmin_hz] / 1e6}]]" \
        "fmax_mhz = [format %#.9g [expr {[dict get $result fmax_hz] / 1e6}]]"] \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    try {
        puts [trim::main $::argv]
    } on error message {
        puts stderr [lindex [split $message \n] 0]
        exit 1
    }
}
