source [file join $::root tools fmeter.tcl]

set meter [file join $::root tools fmeter.tcl]
set pi [expr {acos(-1)}]

# SIGNAL AND RAW FILE HELPERS

# Time points with steps jittered between 0.5 and 1.5 times the mean step.
proc jittered_times {duration step} {
    expr {srand(7)}
    set times {0.0}
    set t 0.0
    while {$t < $duration} {
        set t [expr {min($duration, $t + $step * (0.5 + rand()))}]
        lappend times $t
    }
    return $times
}

# Writes a raw file in the layout ngspice uses; vectors is a flat list of
# names and value lists, time first.
proc write_raw {file format vectors {flags real}} {
    set names [dict keys $vectors]
    set columns [dict values $vectors]
    set points [llength [lindex $columns 0]]
    set header "Title: meter test signal\nDate: none\nPlotname: Transient Analysis\n"
    append header "Flags: $flags\nNo. Variables: [llength $names]\nNo. Points: $points\nVariables:\n"
    set index 0
    foreach name $names {
        set type [expr {$index == 0 ? "time" : "voltage"}]
        append header "\t$index\t$name\t$type\n"
        incr index
    }
    set chan [open $file wb]
    if {$format eq "binary"} {
        puts -nonewline $chan "${header}Binary:\n"
        set flat {}
        for {set i 0} {$i < $points} {incr i} {
            foreach column $columns {
                lappend flat [lindex $column $i]
            }
        }
        puts -nonewline $chan [binary format q* $flat]
    } else {
        puts -nonewline $chan "${header}Values:\n"
        for {set i 0} {$i < $points} {incr i} {
            set separator " $i"
            foreach column $columns {
                puts $chan [format "%s\t%.15e" $separator [lindex $column $i]]
                set separator ""
            }
            puts $chan ""
        }
    }
    close $chan
    return $file
}

# Differential pair around a 1.6 V common mode from a list of differential values.
proc pair_vectors {times values} {
    set pos {}
    set neg {}
    foreach value $values {
        lappend pos [expr {1.6 + 0.5 * $value}]
        lappend neg [expr {1.6 - 0.5 * $value}]
    }
    return [list time $times v(tankp) $pos v(tankn) $neg]
}

proc sine_values {times frequency amplitude phase} {
    set values {}
    foreach t $times {
        lappend values [expr {$amplitude * sin(2 * $::pi * $frequency * $t + $phase)}]
    }
    return $values
}

proc scratch {name} {
    return [file join $::tmpdir $name]
}

# Copies a file less its last count bytes.
proc truncate_copy {source target count} {
    set chan [open $source rb]
    set data [read $chan]
    close $chan
    set chan [open $target wb]
    puts -nonewline $chan [string range $data 0 end-$count]
    close $chan
    return $target
}

proc edit_copy {source target from to} {
    set chan [open $source rb]
    set data [read $chan]
    close $chan
    set chan [open $target wb]
    puts -nonewline $chan [string map [list $from $to] $data]
    close $chan
    return $target
}

# KNOWN SINE
# 2.47 GHz and 0.35 V differential over 30 periods, about 150 points a period.
set sineFrequency 2.47e9
set sineAmplitude 0.35
set sineTimes [jittered_times [expr {30 / $sineFrequency}] [expr {1 / $sineFrequency / 150}]]
set sineVectors [pair_vectors $sineTimes [sine_values $sineTimes $sineFrequency $sineAmplitude 0.3]]
write_raw [scratch sine.raw] binary $sineVectors
write_raw [scratch sine_ascii.raw] ascii $sineVectors

foreach format {binary ascii} file [list [scratch sine.raw] [scratch sine_ascii.raw]] {
    case fmeter.sine_$format [list apply {{file} {
        set result [fmeter::measure $file v(tankp) v(tankn)]
        expect_close [dict get $result f_hz] $::sineFrequency 0.001 frequency
        expect_close [dict get $result swing_v] $::sineAmplitude 0.001 swing
    }} $file]
}

case fmeter.sine_command_line {
    set run [run_tool $meter measure [scratch sine.raw] --pos tankp --neg TANKN --name osc]
    expect_equal [dict get $run status] 0 status
    set values [parse_output [dict get $run stdout]]
    expect_equal [lsort [dict keys $values]] {osc_f_mhz osc_swing_mv} names
    expect_close [dict get $values osc_f_mhz] 2470.0 0.001 frequency
    expect_close [dict get $values osc_swing_mv] 350.0 0.001 swing
    set digits [string length [string trimleft [string map {. ""} [dict get $values osc_f_mhz]] 0]]
    if {$digits < 6} {
        error "frequency printed with $digits digits"
    }
}

case fmeter.no_prefix {
    set run [run_tool $meter measure [scratch sine.raw] --pos v(tankp) --neg v(tankn)]
    expect_equal [lsort [dict keys [parse_output [dict get $run stdout]]]] {f_mhz swing_mv} names
}

case fmeter.window {
    set from [expr {10 / $sineFrequency}]
    set to [expr {20 / $sineFrequency}]
    set result [fmeter::measure [scratch sine.raw] tankp tankn $from $to]
    expect_close [dict get $result f_hz] $sineFrequency 0.001 frequency
    set run [run_tool $meter measure [scratch sine.raw] --pos tankp --neg tankn --from 4.05n --to 8.1n]
    expect_close [dict get [parse_output [dict get $run stdout]] f_mhz] 2470.0 0.001 frequency
}

case fmeter.swapped_sign {
    set straight [fmeter::measure [scratch sine.raw] tankp tankn]
    set swapped [fmeter::measure [scratch sine.raw] tankn tankp]
    expect_close [dict get $swapped f_hz] [dict get $straight f_hz] 1e-6 frequency
    expect_close [dict get $swapped swing_v] [dict get $straight swing_v] 1e-4 swing
    expect_close [dict get $swapped f_hz] $sineFrequency 0.001 frequency
}

# REAL NGSPICE FILE
# tests/cases/sine.cir drives 2.5 GHz at 0.3 V differential.
case fmeter.ngspice_files {
    set dir [scratch ngspice]
    file mkdir $dir
    set here [pwd]
    cd $dir
    try {
        exec ngspice -b [file join $::root tests cases sine.cir] > ngspice.log 2>@1
    } finally {
        cd $here
    }
    foreach file {sine.raw sine_ascii.raw} {
        set result [fmeter::measure [file join $dir $file] V(TANKP) tankn 2e-9 {} {{xdut.mid v(tankn)}}]
        expect_close [dict get $result f_hz] 2.5e9 0.001 "$file frequency"
        expect_close [dict get $result swing_v] 0.3 0.001 "$file swing"
        expect_close [dict get $result vce_max_v] 0.15 0.001 "$file xdut.mid - tankn"
    }
    set run [run_tool $meter measure [file join $dir sine.raw] --pos tankp --neg tankn \
        --vce v(xdut.mid):tankn --name osc]
    set values [parse_output [dict get $run stdout]]
    expect_close [dict get $values osc_f_mhz] 2500.0 0.001 frequency
    expect_close [dict get $values osc_vce_max_v] 0.15 0.001 vce
}

# EDGE ORDER
# A falling sawtooth crosses zero rising on its jump, a rising one on its ramp.
set sawFrequency 1.3e9
set sawTimes [jittered_times [expr {20.37 / $sawFrequency}] [expr {1 / $sawFrequency / 150}]]
foreach direction {rising falling} {
    set values {}
    foreach t $sawTimes {
        set phase [expr {$t * $sawFrequency - floor($t * $sawFrequency)}]
        set ramp [expr {0.4 * ($phase - 0.5)}]
        lappend values [expr {$direction eq "rising" ? $ramp : -$ramp}]
    }
    write_raw [scratch saw_$direction.raw] binary [pair_vectors $sawTimes $values]
}

case fmeter.sawtooth_edges {
    set rising [fmeter::measure [scratch saw_rising.raw] tankp tankn]
    set falling [fmeter::measure [scratch saw_falling.raw] tankp tankn]
    expect_close [dict get $rising f_hz] $sawFrequency 0.001 "rising sawtooth"
    expect_close [dict get $falling f_hz] $sawFrequency 0.001 "falling sawtooth"
}

# WORST PICKS
# Cycle k runs from (k + 0.75)/f to (k + 1.75)/f; one of the ten is 0.2 V, the rest 0.3 V.
set stepFrequency 2e9
set stepTimes [jittered_times [expr {11 / $stepFrequency}] [expr {1 / $stepFrequency / 200}]]
foreach {label small} {first 0 last 9} {
    set values {}
    foreach t $stepTimes {
        set cycle [expr {int(floor($t * $stepFrequency - 0.75))}]
        set amplitude [expr {$cycle == $small ? 0.2 : 0.3}]
        lappend values [expr {$amplitude * cos(2 * $pi * $stepFrequency * $t)}]
    }
    write_raw [scratch small_$label.raw] binary [pair_vectors $stepTimes $values]
}

foreach label {first last} {
    case fmeter.least_swing_$label [list apply {{label} {
        set result [fmeter::measure [scratch small_$label.raw] tankp tankn]
        expect_close [dict get $result swing_v] 0.2 0.001 swing
        expect_close [dict get $result f_hz] $::stepFrequency 0.001 frequency
    }} $label]
}

# Two transistors, the first peaking at 1.2 V and the second at 0.9 V.
set vceTimes [jittered_times [expr {10 / $sineFrequency}] [expr {1 / $sineFrequency / 100}]]
set vceVectors [list time $vceTimes]
foreach {collector emitter peak} {c1 e1 1.2 c2 e2 0.9} {
    set collectorValues {}
    set emitterValues {}
    foreach t $vceTimes {
        lappend collectorValues [expr {2.0 + ($peak - 0.6) * sin(2 * $pi * $sineFrequency * $t)}]
        lappend emitterValues 1.4
    }
    lappend vceVectors v($collector) $collectorValues v($emitter) $emitterValues
}
write_raw [scratch vce.raw] binary $vceVectors

case fmeter.vce_max_order {
    set raw [fmeter::read_raw [scratch vce.raw] c1 e1 c2 e2]
    foreach pairs {{{c1 e1} {c2 e2}} {{c2 e2} {c1 e1}}} {
        lassign [fmeter::vce_max $raw $pairs] value name
        expect_close $value 1.2 1e-3 "vce_max for $pairs"
        expect_equal $name c1:e1 "worst pair for $pairs"
    }
    foreach order {{c1:e1 c2:e2} {c2:e2 c1:e1}} {
        set run [run_tool $meter measure [scratch vce.raw] --pos c1 --neg e1 --vce {*}$order]
        expect_close [dict get [parse_output [dict get $run stdout]] vce_max_v] 1.2 1e-3 "command line, $order"
    }
    set run [run_tool $meter measure [scratch vce.raw] --pos c1 --neg e1 --vce c2:e2 --vce c1:e1]
    expect_close [dict get [parse_output [dict get $run stdout]] vce_max_v] 1.2 1e-3 "repeated --vce"
}

case fmeter.worst_helper {
    expect_equal [fmeter::worst least {a 3.0 b 1.0 c 2.0}] {1.0 b} least
    expect_equal [fmeter::worst least {b 1.0 a 3.0 c 2.0}] {1.0 b} "least, first"
    expect_equal [fmeter::worst least {a 3.0 c 2.0 b 1.0}] {1.0 b} "least, last"
    expect_equal [fmeter::worst greatest {a 3.0 b 1.0}] {3.0 a} greatest
    expect_equal [fmeter::worst greatest {b 1.0 a 3.0}] {3.0 a} "greatest, last"
    expect_equal [fmeter::worst greatest {a -1 b -2}] {-1 a} negative
    expect_error {fmeter::worst biggest {a 1}} "*least or greatest*"
    expect_error {fmeter::worst least {a x}} "*not a number*"
}

# SHORT RUN
set shortTimes [jittered_times [expr {4.5 / $sineFrequency}] [expr {1 / $sineFrequency / 150}]]
write_raw [scratch short.raw] binary [pair_vectors $shortTimes [sine_values $shortTimes $sineFrequency 0.3 0.0]]

case fmeter.too_few_periods {
    expect_error {fmeter::measure [scratch short.raw] tankp tankn} "*at least 5*"
    expect_tool_error 1 "fmeter: *at least 5*" $meter measure [scratch short.raw] --pos tankp --neg tankn
}

# BAD FILES

case fmeter.truncated_binary {
    truncate_copy [scratch sine.raw] [scratch cut.raw] 1000
    expect_error {fmeter::read_raw [scratch cut.raw] tankp} "*truncated*short last record*"
    truncate_copy [scratch sine.raw] [scratch cut_whole.raw] [expr {3 * 8 * 10}]
    expect_error {fmeter::read_raw [scratch cut_whole.raw] tankp} "*truncated*"
    expect_tool_error 1 "fmeter: *truncated*" $meter measure [scratch cut.raw] --pos tankp --neg tankn
}

case fmeter.truncated_ascii {
    # drops the blank line, the last value line and part of the one before
    truncate_copy [scratch sine_ascii.raw] [scratch cut_ascii.raw] 30
    expect_error {fmeter::read_raw [scratch cut_ascii.raw] tankp} "*truncated*"
    expect_tool_error 1 "fmeter: *truncated*" $meter measure [scratch cut_ascii.raw] --pos tankp --neg tankn
}

case fmeter.garbled_header {
    edit_copy [scratch sine.raw] [scratch garbled.raw] "Variables:\n" "Variab1es\n"
    expect_tool_error 1 "fmeter: *garbled header*" $meter measure [scratch garbled.raw] --pos tankp --neg tankn
    edit_copy [scratch sine.raw] [scratch points.raw] "No. Points:" "No. Points: x"
    expect_tool_error 1 "fmeter: *point count*" $meter measure [scratch points.raw] --pos tankp --neg tankn
    edit_copy [scratch sine.raw] [scratch format.raw] "Binary:\n" "Packed:\n"
    expect_tool_error 1 "fmeter: *" $meter measure [scratch format.raw] --pos tankp --neg tankn
    edit_copy [scratch sine.raw] [scratch complex.raw] "Flags: real" "Flags: complex"
    expect_tool_error 1 "fmeter: *complex*" $meter measure [scratch complex.raw] --pos tankp --neg tankn
}

case fmeter.non_numeric_ascii {
    set chan [open [scratch sine_ascii.raw] rb]
    set data [read $chan]
    close $chan
    set at [string first "\n 7\t" $data]
    set at [string first "\n\t" $data [expr {$at + 1}]]
    set chan [open [scratch word.raw] wb]
    puts -nonewline $chan [string replace $data $at+2 $at+4 "abc"]
    close $chan
    expect_tool_error 1 "fmeter: *non-numeric*" $meter measure [scratch word.raw] --pos tankp --neg tankn
}

case fmeter.missing_vector {
    expect_error {fmeter::read_raw [scratch sine.raw] v(tankq)} "*no vector named v(tankq)*"
    expect_tool_error 1 "fmeter: *no vector named tankq*" $meter measure [scratch sine.raw] --pos tankp --neg tankq
    expect_tool_error 1 "fmeter: *no vector named*" $meter measure [scratch sine.raw] --pos tankp --neg tankn --vce tankp:nowhere
}

case fmeter.missing_file {
    expect_tool_error 1 "fmeter: *no such raw file*" $meter measure [scratch absent.raw] --pos tankp --neg tankn
}

case fmeter.usage {
    set run [run_tool $meter measure [scratch sine.raw] --pos tankp]
    expect_equal [dict get $run status] 2 "status without --neg"
    set run [run_tool $meter sweep [scratch sine.raw]]
    expect_equal [dict get $run status] 2 "status for an unknown command"
    set run [run_tool $meter measure [scratch sine.raw] --pos tankp --neg tankn --from soon]
    expect_equal [dict get $run status] 2 "status for a bad number"
}

# START-UP
# Envelope 0.3 (1 - exp(-(t - t0)/tau)) from t0 = 5 ns with tau = 5 ns, so
# t90 = tau ln 10 = 11.513 ns.
set tau 5e-9
set t0 5e-9
set riseTimes [jittered_times 85e-9 [expr {1 / 2.5e9 / 100}]]
set values {}
foreach t $riseTimes {
    set envelope [expr {$t < $t0 ? 0.0 : 0.3 * (1 - exp(-($t - $t0) / $tau))}]
    lappend values [expr {$envelope * sin(2 * $pi * 2.5e9 * $t)}]
}
write_raw [scratch startup.raw] binary [pair_vectors $riseTimes $values]

case fmeter.t90 {
    set expected [expr {$tau * log(10)}]
    expect_close [fmeter::startup [scratch startup.raw] tankp tankn $t0] $expected 0.01 t90
    set run [run_tool $meter startup [scratch startup.raw] --pos tankp --neg tankn --t0 5n]
    expect_close [dict get [parse_output [dict get $run stdout]] t90_ns] [expr {$expected * 1e9}] 0.01 t90_ns
}

# RINGING
# After the step the envelope is 0.3 (1 + d exp(-x/tau) sin(w x)). Successive
# extremes of a damped sine differ by exp(-pi/(w tau)), so a ratio of 0.2
# needs w tau = pi / ln 5, and a 20 ns ring period gives tau = 20 ns / (2 ln 5).
set step 10e-9
set ringPeriod 20e-9
set ringTau [expr {$ringPeriod / (2 * log(5))}]
set ringTimes [jittered_times 130e-9 [expr {1 / 2.5e9 / 100}]]
foreach {label depth} {up 0.2 down -0.2 flat 0.0} {
    set values {}
    foreach t $ringTimes {
        set x [expr {max(0.0, $t - $step)}]
        set envelope [expr {0.3 * (1 + $depth * exp(-$x / $ringTau) * sin(2 * $pi * $x / $ringPeriod))}]
        lappend values [expr {$envelope * sin(2 * $pi * 2.5e9 * $t)}]
    }
    write_raw [scratch ring_$label.raw] binary [pair_vectors $ringTimes $values]
}

# The same ring after a 0.5% dip of the other sign in the first 2 ns after the step,
# as the envelope does when VF moves before the loop answers. The dip must not be
# taken as the crossing, so the ratio stays 20%.
set values {}
foreach t $ringTimes {
    set x [expr {max(0.0, $t - $step)}]
    set dip [expr {$x > 0 && $x < 2e-9 ? -0.005 : 0.0}]
    set envelope [expr {0.3 * (1 + $dip + 0.2 * exp(-$x / $ringTau) * sin(2 * $pi * ($x - 2e-9) / $ringPeriod) * ($x >= 2e-9))}]
    lappend values [expr {$envelope * sin(2 * $pi * 2.5e9 * $t)}]
}
write_raw [scratch ring_dip.raw] binary [pair_vectors $ringTimes $values]

# Plain exponential settling, no opposite excursion.
set values {}
foreach t $ringTimes {
    set x [expr {max(0.0, $t - $step)}]
    set envelope [expr {0.3 * (1 + 0.2 * exp(-$x / 5e-9))}]
    lappend values [expr {$envelope * sin(2 * $pi * 2.5e9 * $t)}]
}
write_raw [scratch ring_settle.raw] binary [pair_vectors $ringTimes $values]

foreach label {up down} {
    case fmeter.ringing_$label [list apply {{label} {
        expect_close [fmeter::ring [scratch ring_$label.raw] tankp tankn $::step] 20.0 0.02 ringing
    }} $label]
}

case fmeter.ringing_after_dip {
    expect_close [fmeter::ring [scratch ring_dip.raw] tankp tankn $step] 20.0 0.02 ringing
}

case fmeter.ringing_command_line {
    set run [run_tool $meter ringing [scratch ring_up.raw] --pos tankp --neg tankn --step 10n]
    expect_close [dict get [parse_output [dict get $run stdout]] ringing_pct] 20.0 0.02 ringing_pct
}

case fmeter.ringing_overdamped {
    set percent [fmeter::ring [scratch ring_settle.raw] tankp tankn $step]
    if {$percent > 0.1} {
        error "ringing is $percent% for a monotonic settling"
    }
}

case fmeter.ringing_no_step {
    expect_error {fmeter::ring [scratch ring_flat.raw] tankp tankn $step} "*below 1%*"
    expect_tool_error 1 "fmeter: *below 1%*" $meter ringing [scratch ring_flat.raw] --pos tankp --neg tankn --step 10n
}

# SPEED
# 50,000 points of 40 vectors, the largest file a bench writes.
case fmeter.large_file {
    set times {}
    for {set i 0} {$i < 50000} {incr i} {
        lappend times [expr {$i * 2e-12}]
    }
    set values [sine_values $times 2.5e9 0.3 0.0]
    set vectors [pair_vectors $times $values]
    for {set i 3} {$i < 40} {incr i} {
        lappend vectors v(spare$i) $values
    }
    write_raw [scratch large.raw] binary $vectors
    set start [clock milliseconds]
    set run [run_tool $meter measure [scratch large.raw] --pos tankp --neg tankn --vce spare5:spare6]
    set elapsed [expr {[clock milliseconds] - $start}]
    expect_close [dict get [parse_output [dict get $run stdout]] f_mhz] 2500.0 0.001 frequency
    if {$elapsed > 10000} {
        error "measure took $elapsed ms"
    }
}
