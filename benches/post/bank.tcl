source [file join [file dirname [info script]] common.tcl]

# Largest deviation, in percent, of bit capacitances from binary weights of the LSB that fits
# them best (their sum over 2^N - 1)
proc weight_error_pct {bits} {
    if {[llength $bits] < 2} {
        error "at least two bit capacitances are needed, not [llength $bits]"
    }
    set sum 0.0
    set weight 1
    foreach bit $bits {
        if {![string is double -strict $bit] || $bit <= 0} {
            error "bit capacitance \"$bit\" is not a positive number"
        }
        set sum [expr {$sum + $bit}]
        set weight [expr {2 * $weight}]
    }
    set unit [expr {$sum / ($weight - 1)}]
    set worst 0.0
    set weight 1
    foreach bit $bits {
        set worst [expr {max($worst, abs($bit / ($weight * $unit) - 1))}]
        set weight [expr {2 * $weight}]
    }
    return [expr {100.0 * $worst}]
}

# Bit capacitances printed by the trim_bank AC deck in a run log
proc read_bits {file} {
    if {![file isfile $file]} {
        error "$file: no such log"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    set bits {}
    foreach bit {0 1 2} {
        if {![regexp -line "^c_bit${bit}_ff = (\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
            error "$file: no c_bit${bit}_ff figure"
        }
        lappend bits $value
    }
    return $bits
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {figure weight_error_pct [weight_error_pct [read_bits [run_file run.log]]]} message]} {
        puts stderr "bank: $message"
        exit 1
    }
}
