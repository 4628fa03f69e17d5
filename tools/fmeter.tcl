package require Tcl 8.6

namespace eval fmeter {}

proc fmeter::Fail {message} {
    throw {FMETER DATA} "fmeter: $message"
}

proc fmeter::UsageError {message} {
    throw {FMETER USAGE} "fmeter: $message"
}

# RAW FILE READER

# Returns a dict with the time vector under "time" and each requested vector
# under the name it was asked for.
proc fmeter::read_raw {file args} {
    if {![file isfile $file]} {
        Fail "$file: no such raw file"
    }
    if {[catch {open $file rb} chan]} {
        Fail "$file: cannot open ($chan)"
    }
    set data [read $chan]
    close $chan

    # header
    set header [dict create]
    set names {}
    set format ""
    set inVariables 0
    set pos 0
    while {$format eq ""} {
        set eol [string first \n $data $pos]
        if {$eol < 0} {
            Fail "$file: not a raw file (header ends without a Binary: or Values: line)"
        }
        set line [string trimright [string range $data $pos $eol-1] \r]
        set pos [expr {$eol + 1}]
        if {$line in {Binary: Values:}} {
            set format [string range $line 0 end-1]
            break
        }
        if {$inVariables && [regexp {^\s} $line]} {
            ParseVariable $file $line names
            continue
        }
        if {![regexp {^([A-Za-z][A-Za-z. ]*):\s*(.*)$} $line -> key value]} {
            if {[regexp {[^\t\x20-\x7e]} $line]} {
                Fail "$file: garbled header, binary data before the Binary: or Values: line"
            }
            Fail "$file: garbled header line \"[string range $line 0 40]\""
        }
        set inVariables [expr {$key eq "Variables"}]
        if {$inVariables && $value ne ""} {
            ParseVariable $file $value names
        }
        dict set header $key $value
    }

    foreach key {Flags {No. Variables} {No. Points}} {
        if {![dict exists $header $key]} {
            Fail "$file: header lacks \"$key:\""
        }
    }
    set flags [string tolower [dict get $header Flags]]
    if {"complex" in $flags} {
        Fail "$file: complex data, only real transient data can be read"
    }
    if {"real" ni $flags} {
        Fail "$file: unknown data flags \"[dict get $header Flags]\""
    }
    set nvars [dict get $header {No. Variables}]
    set npoints [dict get $header {No. Points}]
    if {![string is digit -strict $nvars] || $nvars < 2} {
        Fail "$file: bad variable count \"$nvars\""
    }
    if {![string is digit -strict $npoints] || $npoints < 2} {
        Fail "$file: bad point count \"$npoints\""
    }
    set nvars [scan $nvars %d]
    set npoints [scan $npoints %d]
    if {[llength $names] != $nvars} {
        Fail "$file: header lists [llength $names] variables, expected $nvars"
    }
    if {[string tolower [lindex $names 0]] ne "time"} {
        Fail "$file: first variable is \"[lindex $names 0]\", not time (not a transient run)"
    }

    # vector lookup
    set columns [list time 0]
    foreach name $args {
        lappend columns $name [FindVariable $file $names $name]
    }

    if {$format eq "Binary"} {
        set values [ReadBinary $file $data $pos $nvars $npoints]
        set stride $nvars
        set first 0
    } else {
        set values [ReadAscii $file $data $pos $nvars $npoints]
        set stride [expr {$nvars + 1}]
        set first 1
    }

    set result [dict create]
    set total [llength $values]
    foreach {name column} $columns {
        set vector {}
        for {set i [expr {$first + $column}]} {$i < $total} {incr i $stride} {
            lappend vector [lindex $values $i]
        }
        # binary NaN and Inf come back from binary scan as words holding an n
        if {[lsearch -glob -nocase $vector *n*] >= 0} {
            Fail "$file: vector $name holds a non-finite value"
        }
        dict set result $name $vector
    }
    CheckTime $file [dict get $result time]
    return $result
}

proc fmeter::ParseVariable {file line namesVar} {
    upvar 1 $namesVar names
    if {![regexp {^\s*(\d+)\s+(\S+)\s+(\S+)} $line -> index name]} {
        Fail "$file: garbled variable line \"[string trim $line]\""
    }
    if {[scan $index %d] != [llength $names]} {
        Fail "$file: variable index $index out of order"
    }
    lappend names $name
}

# Exact names win over names that match only without the v() wrapper.
proc fmeter::FindVariable {file names wanted} {
    set index [lsearch -exact -nocase $names $wanted]
    if {$index >= 0} {
        return $index
    }
    set key [Bare $wanted]
    set index 0
    foreach name $names {
        if {[Bare $name] eq $key} {
            return $index
        }
        incr index
    }
    Fail "$file: no vector named $wanted"
}

proc fmeter::Bare {name} {
    set name [string tolower $name]
    regexp {^v\((.*)\)$} $name -> name
    return $name
}

proc fmeter::ReadBinary {file data pos nvars npoints} {
    set record [expr {8 * $nvars}]
    set need [expr {$record * $npoints}]
    set have [expr {[string length $data] - $pos}]
    if {$have < $need} {
        set whole [expr {$have / $record}]
        set message "$file: truncated, holds $whole of $npoints points"
        if {$have % $record} {
            append message " and a short last record"
        }
        Fail $message
    }
    if {$have > $need && ![regexp -start [expr {$pos + $need}] {\A\s*(Title|Plotname):} $data]} {
        Fail "$file: [expr {$have - $need}] bytes beyond the $npoints declared points"
    }
    # ngspice writes native doubles, little-endian on every host we run
    binary scan $data @${pos}q[expr {$nvars * $npoints}] values
    return $values
}

proc fmeter::ReadAscii {file data pos nvars npoints} {
    set text [string range $data $pos end]
    if {[regexp -indices {\n\s*(Title|Plotname):} $text next]} {
        set text [string range $text 0 [lindex $next 0]]
    }
    if {[catch {llength $text} count]} {
        Fail "$file: garbled values section"
    }
    set record [expr {$nvars + 1}]
    set need [expr {$record * $npoints}]
    if {$count < $need} {
        set message "$file: truncated, holds [expr {$count / $record}] of $npoints points"
        if {$count % $record} {
            append message " and a short last record"
        }
        Fail $message
    }
    if {$count > $need} {
        Fail "$file: [expr {$count - $need}] values beyond the $npoints declared points"
    }
    set number {(?:^|\s)[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?(?=\s|$)}
    if {[regexp -all $number $text] != $count} {
        foreach token $text {
            if {![string is double -strict $token]} {
                break
            }
        }
        Fail "$file: non-numeric value \"[string range $token 0 30]\""
    }
    set point 0
    for {set i 0} {$i < $count} {incr i $record} {
        if {[lindex $text $i] != $point} {
            Fail "$file: point $point is numbered [lindex $text $i]"
        }
        incr point
    }
    return $text
}

proc fmeter::CheckTime {file time} {
    set previous [lindex $time 0]
    foreach t $time {
        if {$t < $previous} {
            Fail "$file: time goes backwards at $t s"
        }
        set previous $t
    }
}

# SIGNAL PREPARATION

# Differential signal v(pos) - v(neg) over [from, to]; an empty bound means
# the start or end of the run. Returns {times values}.
proc fmeter::differential {raw pos neg {from {}} {to {}}} {
    set time [dict get $raw time]
    if {$from eq ""} {
        set from [lindex $time 0]
    }
    if {$to eq ""} {
        set to [lindex $time end]
    }
    if {$to <= $from} {
        Fail "window \[$from, $to\] is empty"
    }
    set times {}
    set values {}
    foreach t $time p [dict get $raw $pos] n [dict get $raw $neg] {
        if {$t >= $from && $t <= $to} {
            lappend times $t
            lappend values [expr {$p - $n}]
        }
    }
    if {[llength $times] < 3} {
        Fail "window \[$from, $to\] holds fewer than 3 points"
    }
    return [list $times $values]
}

# Time-weighted mean, because the time steps are not uniform.
proc fmeter::Mean {times values} {
    set sum 0.0
    set t0 [lindex $times 0]
    set x0 [lindex $values 0]
    foreach t [lrange $times 1 end] x [lrange $values 1 end] {
        set sum [expr {$sum + 0.5 * ($x + $x0) * ($t - $t0)}]
        set t0 $t
        set x0 $x
    }
    set span [expr {[lindex $times end] - [lindex $times 0]}]
    if {$span <= 0} {
        Fail "window has no duration"
    }
    return [expr {$sum / $span}]
}

# CYCLES

# Splits the signal, less its mean, at its linearly interpolated rising zero
# crossings. Returns one {start end amplitude} per whole cycle, the amplitude
# being half the peak-to-peak value within the cycle.
proc fmeter::cycles {times values} {
    set mean [Mean $times $values]
    set x {}
    foreach value $values {
        lappend x [expr {$value - $mean}]
    }

    set result {}
    set start {}
    set n [llength $x]
    set previous [lindex $x 0]
    for {set i 1} {$i < $n} {incr i} {
        set current [lindex $x $i]
        if {$previous < 0 && $current >= 0} {
            set t1 [lindex $times $i-1]
            set t2 [lindex $times $i]
            set crossing [expr {$t1 + ($t2 - $t1) * $previous / ($previous - $current)}]
            if {$start ne ""} {
                set amplitude [expr {0.5 * ([lindex $x $highIndex] - [lindex $x $lowIndex])}]
                set high [Refine $times $x $highIndex $amplitude]
                set low [Refine $times $x $lowIndex $amplitude]
                lappend result [list $start $crossing [expr {0.5 * ($high - $low)}]]
            }
            set start $crossing
            set highIndex $i
            set lowIndex $i
        } elseif {$start ne ""} {
            if {$current > [lindex $x $highIndex]} {
                set highIndex $i
            }
            if {$current < [lindex $x $lowIndex]} {
                set lowIndex $i
            }
        }
        set previous $current
    }
    return $result
}

# Moves a sampled extreme to the vertex of the parabola through it and its
# neighbours. The move is dropped when it exceeds 1% of the amplitude, because
# then the peak is a corner (a sawtooth edge) and not a smooth top.
proc fmeter::Refine {times x index amplitude} {
    set value [lindex $x $index]
    if {$index < 1 || $index >= [llength $x] - 1} {
        return $value
    }
    set h1 [expr {[lindex $times $index] - [lindex $times $index-1]}]
    set h2 [expr {[lindex $times $index+1] - [lindex $times $index]}]
    if {$h1 <= 0 || $h2 <= 0} {
        return $value
    }
    set d1 [expr {($value - [lindex $x $index-1]) / $h1}]
    set d2 [expr {([lindex $x $index+1] - $value) / $h2}]
    set a [expr {($d2 - $d1) / ($h1 + $h2)}]
    if {$a == 0} {
        return $value
    }
    set b [expr {$d1 + $a * $h1}]
    set offset [expr {-$b / (2.0 * $a)}]
    set move [expr {-$b * $b / (4.0 * $a)}]
    if {$offset < -$h1 || $offset > $h2 || abs($move) > 0.01 * $amplitude} {
        return $value
    }
    return [expr {$value + $move}]
}

# MEASUREMENTS

proc fmeter::frequency {times values} {
    return [CycleFrequency [cycles $times $values]]
}

proc fmeter::CycleFrequency {cycles} {
    set count [llength $cycles]
    if {$count < 5} {
        Fail "only $count whole periods in the window, at least 5 are needed"
    }
    set span [expr {[lindex $cycles end 1] - [lindex $cycles 0 0]}]
    return [expr {$count / $span}]
}

# Least per-cycle amplitude, a lower bound on the differential swing.
proc fmeter::swing {times values} {
    return [CycleSwing [cycles $times $values]]
}

proc fmeter::CycleSwing {cycles} {
    if {[llength $cycles] < 1} {
        Fail "no whole period in the window"
    }
    set named {}
    foreach cycle $cycles {
        lappend named [lindex $cycle 0] [lindex $cycle 2]
    }
    return [lindex [worst least $named] 0]
}

# Returns a flat list of cycle centre time and amplitude.
proc fmeter::envelope {times values} {
    set result {}
    foreach cycle [cycles $times $values] {
        lassign $cycle start end amplitude
        lappend result [expr {0.5 * ($start + $end)}] $amplitude
    }
    return $result
}

proc fmeter::Final {envelope} {
    if {[llength $envelope] < 20} {
        Fail "only [expr {[llength $envelope] / 2}] cycles, at least 10 are needed for the final envelope"
    }
    set sum 0.0
    foreach {t amplitude} [lrange $envelope end-19 end] {
        set sum [expr {$sum + $amplitude}]
    }
    return [expr {$sum / 10.0}]
}

# Time from t0 until the envelope first reaches 90% of its final value.
proc fmeter::t90 {times values t0} {
    set envelope [envelope $times $values]
    set level [expr {0.9 * [Final $envelope]}]
    set previous {}
    foreach {t amplitude} $envelope {
        if {$t < $t0} {
            continue
        }
        if {$amplitude >= $level} {
            if {$previous eq ""} {
                return [expr {$t - $t0}]
            }
            lassign $previous tp ap
            return [expr {$tp + ($t - $tp) * ($level - $ap) / ($amplitude - $ap) - $t0}]
        }
        set previous [list $t $amplitude]
    }
    Fail "envelope never reaches 90% of its final value after t0 = $t0 s"
}

# Second envelope excursion against the first after a step, in percent.
proc fmeter::ringing {times values step} {
    set envelope [envelope $times $values]
    set final [Final $envelope]
    set deviations {}
    foreach {t amplitude} $envelope {
        if {$t > $step} {
            lappend deviations [expr {$amplitude - $final}]
        }
    }

    # The first excursion is the largest deviation after the step, so a small dip of the
    # other sign just before it does not count as a crossing.
    set first 0.0
    set peak -1
    set index 0
    foreach deviation $deviations {
        if {abs($deviation) > $first} {
            set first [expr {abs($deviation)}]
            set peak $index
        }
        incr index
    }
    if {$first < 0.01 * abs($final)} {
        Fail "first envelope excursion after the step at $step s is below 1% of the final value"
    }
    set sign [expr {[lindex $deviations $peak] > 0 ? 1.0 : -1.0}]

    # the second excursion is the largest one of the opposite sign after the first
    set second 0.0
    foreach deviation [lrange $deviations $peak+1 end] {
        set second [expr {max($second, -$sign * $deviation)}]
    }
    return [expr {100.0 * $second / $first}]
}

# Least swing in the window of the given length that ends delay seconds after a step. A window
# with no whole cycle, as after the oscillation stops, reads as half its peak-to-peak value.
proc fmeter::swing_after {times values step delay length} {
    set to [expr {$step + $delay}]
    set from [expr {$to - $length}]
    if {$length <= 0 || $from < $step} {
        Fail "window of $length s ending $delay s after the step does not follow the step"
    }
    if {$to > [lindex $times end]} {
        Fail "window ending at $to s is past the end of the run at [lindex $times end] s"
    }
    return [window_swing $times $values $from $to]
}

# Least swing over [from, to], or half the peak-to-peak value where the window holds no
# whole cycle.
proc fmeter::window_swing {times values from to} {
    set window {}
    set signal {}
    foreach t $times v $values {
        if {$t >= $from && $t <= $to} {
            lappend window $t
            lappend signal $v
        }
    }
    if {[llength $window] < 3} {
        Fail "window \[$from, $to\] holds fewer than 3 points"
    }
    set cycles [cycles $window $signal]
    if {[llength $cycles]} {
        return [CycleSwing $cycles]
    }
    set sorted [lsort -real $signal]
    return [expr {0.5 * ([lindex $sorted end] - [lindex $sorted 0])}]
}

# Greatest v(c) - v(e) over the run for a list of {collector emitter} pairs.
# Returns {value collector:emitter}.
proc fmeter::vce_max {raw pairs} {
    if {[llength $pairs] == 0} {
        Fail "no collector-emitter pairs given"
    }
    set named {}
    foreach pair $pairs {
        lassign $pair collector emitter
        set greatest {}
        foreach c [dict get $raw $collector] e [dict get $raw $emitter] {
            set vce [expr {$c - $e}]
            if {$greatest eq "" || $vce > $greatest} {
                set greatest $vce
            }
        }
        lappend named $collector:$emitter $greatest
    }
    return [worst greatest $named]
}

# Least or greatest of a flat list of names and values; returns {value name}.
# The first of equal values wins.
proc fmeter::worst {mode named} {
    if {$mode ni {least greatest}} {
        Fail "worst mode must be least or greatest, not \"$mode\""
    }
    if {[llength $named] == 0 || [llength $named] % 2} {
        Fail "worst needs a list of names and values"
    }
    set best {}
    foreach {name value} $named {
        if {![string is double -strict $value]} {
            Fail "value of $name is not a number: \"$value\""
        }
        if {$best eq ""
                || ($mode eq "least" && $value < [lindex $best 0])
                || ($mode eq "greatest" && $value > [lindex $best 0])} {
            set best [list $value $name]
        }
    }
    return $best
}

# FILE LEVEL

# Returns a dict with f_hz, swing_v and, given pairs, vce_max_v and vce_pair.
proc fmeter::measure {file pos neg {from {}} {to {}} {pairs {}}} {
    set vectors [list $pos $neg]
    foreach pair $pairs {
        lappend vectors {*}$pair
    }
    set raw [read_raw $file {*}$vectors]
    set cycles [cycles {*}[differential $raw $pos $neg $from $to]]
    set result [dict create f_hz [CycleFrequency $cycles] swing_v [CycleSwing $cycles]]
    if {[llength $pairs]} {
        lassign [vce_max $raw $pairs] value pair
        dict set result vce_max_v $value
        dict set result vce_pair $pair
    }
    return $result
}

proc fmeter::startup {file pos neg t0} {
    set raw [read_raw $file $pos $neg]
    return [t90 {*}[differential $raw $pos $neg] $t0]
}

proc fmeter::ring {file pos neg step} {
    set raw [read_raw $file $pos $neg]
    return [ringing {*}[differential $raw $pos $neg] $step]
}

# COMMAND LINE

# Plain numbers or SPICE scale suffixes (20n, 1.5u).
proc fmeter::Number {option text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {[regexp {^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$} $text -> mantissa suffix]} {
        set suffix [string tolower $suffix]
        if {$suffix eq ""} {
            return [expr {double($mantissa)}]
        }
        if {[dict exists $scales $suffix]} {
            return [expr {$mantissa * [dict get $scales $suffix]}]
        }
    }
    UsageError "$option needs a number, not \"$text\""
}

proc fmeter::Usage {} {
    return "usage: fmeter.tcl measure RAW --pos V --neg V \[--from S\] \[--to S\] \[--vce C:E ...\] \[--name PREFIX\]
       fmeter.tcl startup RAW --pos V --neg V --t0 S
       fmeter.tcl ringing RAW --pos V --neg V --step S"
}

proc fmeter::ParseOptions {arguments allowed} {
    set options [dict create]
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        if {$option ni $allowed} {
            UsageError "unknown option \"$option\""
        }
        if {$option eq "--vce"} {
            set count 0
            while {[llength $arguments] && ![string match --* [lindex $arguments 0]]} {
                set arguments [lassign $arguments pair]
                if {![regexp {^([^:]+):([^:]+)$} $pair -> collector emitter]} {
                    UsageError "--vce needs COLLECTOR:EMITTER, not \"$pair\""
                }
                dict lappend options --vce [list $collector $emitter]
                incr count
            }
            if {$count == 0} {
                UsageError "--vce needs at least one COLLECTOR:EMITTER pair"
            }
            continue
        }
        if {![llength $arguments]} {
            UsageError "$option needs a value"
        }
        set arguments [lassign $arguments value]
        dict set options $option $value
    }
    return $options
}

proc fmeter::Require {options names} {
    foreach name $names {
        if {![dict exists $options $name]} {
            UsageError "$name is required"
        }
    }
}

proc fmeter::Format {value} {
    return [format %#.9g $value]
}

proc fmeter::main {arguments} {
    if {[llength $arguments] < 2} {
        UsageError "missing command or raw file"
    }
    set arguments [lassign $arguments command file]
    switch -- $command {
        measure {
            set options [ParseOptions $arguments {--pos --neg --from --to --vce --name}]
            Require $options {--pos --neg}
            set from {}
            set to {}
            if {[dict exists $options --from]} {
                set from [Number --from [dict get $options --from]]
            }
            if {[dict exists $options --to]} {
                set to [Number --to [dict get $options --to]]
            }
            set pairs {}
            if {[dict exists $options --vce]} {
                set pairs [dict get $options --vce]
            }
            set prefix ""
            if {[dict exists $options --name] && [dict get $options --name] ne ""} {
                set prefix [dict get $options --name]_
            }
            set result [measure $file [dict get $options --pos] [dict get $options --neg] $from $to $pairs]
            set lines [list \
                "${prefix}f_mhz = [Format [expr {[dict get $result f_hz] / 1e6}]]" \
                "${prefix}swing_mv = [Format [expr {[dict get $result swing_v] * 1e3}]]"]
            if {[dict exists $result vce_max_v]} {
                lappend lines "${prefix}vce_max_v = [Format [dict get $result vce_max_v]]"
            }
            return [join $lines \n]
        }
        startup {
            set options [ParseOptions $arguments {--pos --neg --t0}]
            Require $options {--pos --neg --t0}
            set t0 [Number --t0 [dict get $options --t0]]
            set t90 [startup $file [dict get $options --pos] [dict get $options --neg] $t0]
            return "t90_ns = [Format [expr {$t90 * 1e9}]]"
        }
        ringing {
            set options [ParseOptions $arguments {--pos --neg --step}]
            Require $options {--pos --neg --step}
            set step [Number --step [dict get $options --step]]
            set percent [ring $file [dict get $options --pos] [dict get $options --neg] $step]
            return "ringing_pct = [Format $percent]"
        }
        default {
            UsageError "unknown command \"$command\""
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    try {
        puts [fmeter::main $::argv]
    } trap {FMETER USAGE} message {
        puts stderr $message
        puts stderr [fmeter::Usage]
        exit 2
    } on error message {
        puts stderr [lindex [split $message \n] 0]
        exit 1
    }
}
