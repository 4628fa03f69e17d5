# Writes tools/trim.params from simulations of the current circuit at the typical corner.
# usage: tclsh tools/trimparams.tcl [OUTPUT]

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root benches post common.tcl]
set output [expr {$argc > 0 ? [lindex $argv 0] : "tools/trim.params"}]
set folder build/trim_params
set bankDeck benches/blocks/trim_bank_ac.sp
set pointsDeck benches/trimpoints.sp
set target 2.498e9
set bandLow 2.40e9
set bandHigh 2.60e9

proc fail {message} {
    puts stderr "trimparams: $message"
    exit 1
}

proc simulate {deck run} {
    if {[catch {exec sh tools/simdeck typ $deck $run 2>@1} text]} {
        fail "$run: [lindex [split $text \n] end]"
    }
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)$} $line -> name value] && [string is double -strict $value]} {
            dict set values $name $value
        }
    }
    return $values
}

# Reads a SPICE value with a scale suffix (1.5n, 3p, 2meg)
proc spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$} $text -> mantissa suffix]} {
        fail "\"$text\" is not a SPICE number"
    }
    set suffix [string tolower $suffix]
    return [expr {$suffix eq "" ? double($mantissa) : $mantissa * [dict get $scales $suffix]}]
}

# TANK INDUCTANCE
# The differential inductance is the sum of the series halves in the top level; a coupling
# element would change it, so one is refused.
set channel [open spice/boxwood_vco.spice]
set text [read $channel]
close $channel
set inside 0
set inductance 0.0
set halves {}
foreach line [split $text \n] {
    set words [regexp -all -inline {\S+} $line]
    set first [string tolower [lindex $words 0]]
    if {$first eq ".subckt" && [string tolower [lindex $words 1]] eq "boxwood_vco"} {
        set inside 1
    } elseif {$first eq ".ends"} {
        set inside 0
    } elseif {$inside && [string index $first 0] eq "l"} {
        set inductance [expr {$inductance + [spice_number [lindex $words 3]]}]
        lappend halves [lindex $words 0]
    } elseif {$inside && [string index $first 0] eq "k"} {
        fail "coupled inductors ([lindex $words 0]) in boxwood_vco are not handled"
    }
}
if {[llength $halves] != 2} {
    fail "expected the two tank halves in boxwood_vco, found [llength $halves] inductors"
}

# BANK CAPACITANCES
set bank [simulate $bankDeck $folder/bank]
foreach bit {0 1 2} {
    if {![dict exists $bank c_bit${bit}_ff]} {
        fail "$folder/bank: no c_bit${bit}_ff in run.log"
    }
    set bits($bit) [expr {[dict get $bank c_bit${bit}_ff] * 1e-15}]
}

# TUNING ENDS AT CODE 4
simulate $pointsDeck $folder/points
set pi [expr {acos(-1)}]
foreach vf {1.2 1.8 2.4} {
    set file $folder/points/trimpoints_vf$vf.raw
    set f($vf) [dict get [fmeter::measure $file v(xdut.tankp) v(xdut.tankn) 45e-9 55e-9] f_hz]
    set c($vf) [expr {1.0 / ($inductance * pow(2 * $pi * $f($vf), 2))}]
    set vref [vref_window $file 45e-9 55e-9 27]
    if {[dict get $vref error_pct] > 0.1} {
        fail "$file: VREF is [format %.3f [dict get $vref error_pct]]% from its settled level in the window"
    }
}
set tuneLow [expr {$c(1.2) - $c(1.8)}]
set tuneHigh [expr {$c(2.4) - $c(1.8)}]

# PARAMETERS FILE
set commit [exec git rev-parse --short HEAD]
if {[exec git status --porcelain -- xschem spice] ne ""} {
    append commit " with uncommitted circuit changes"
}
set lines [list \
    "# Written by `make trim-params` (tools/trimparams.tcl) from the runs in $folder/bank ($bankDeck) and $folder/points ($pointsDeck), typical corner, circuit of commit $commit." \
    "# Capacitances are differential. The tuning ends are 1/(L w^2) at VF = 1.2 and 2.4 V less that at 1.8 V, code 4," \
    [format "# from %.1f, %.1f and %.1f MHz. The band edges are those of the after-trim rows of the specification." \
        [expr {$f(1.2) / 1e6}] [expr {$f(1.8) / 1e6}] [expr {$f(2.4) / 1e6}]] \
    [format "l_tank_h        %-12.6g # [join $halves { + }] in boxwood_vco" $inductance] \
    [format "c_bit0_f        %-12.6g # trim_bank_ac, bit on minus off" $bits(0)] \
    [format "c_bit1_f        %.6g" $bits(1)] \
    [format "c_bit2_f        %.6g" $bits(2)] \
    [format "c_tune_low_f    %-12.6g # VF = 1.2 V" $tuneLow] \
    [format "c_tune_high_f   %-12.6g # VF = 2.4 V" $tuneHigh] \
    [format "f_target_hz     %.6g" $target] \
    [format "f_band_low_hz   %.6g" $bandLow] \
    [format "f_band_high_hz  %.6g" $bandHigh]]
set channel [open $output w]
puts $channel [join $lines \n]
close $channel
puts "trimparams: wrote $output"
