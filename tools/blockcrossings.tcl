# Runs the shortest bench of every block at each process, temperature and supply crossing and with
# the passives against the transistors, and writes doc/block_crossings.md.
# usage: tclsh tools/blockcrossings.tcl [--only "BLOCK ..."] [--jobs N] [--output FILE]

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root tools jobs.tcl]
set job_name blockcrossings
set folder build/block_crossings
set output doc/block_crossings.md
set jobs 2
set only {}
set arguments $argv
while {[llength $arguments]} {
    set arguments [lassign $arguments option value]
    switch -- $option {
        --only { set only $value }
        --jobs { set jobs $value }
        --output { set output $value }
        default {
            puts stderr "blockcrossings: unknown option \"$option\""
            exit 2
        }
    }
}
if {![string is integer -strict $jobs] || $jobs < 1 || $jobs > 2} {
    puts stderr "blockcrossings: --jobs must be 1 or 2"
    exit 2
}

# BLOCKS
# bench, figures with their digits, and the criterion in words
set blocks [dict create \
    vco_core [dict create bench vco_core_ac figures {gneg_ms 2} \
        criterion "negative conductance at mid-scale control above the tank's own loss of 2.1 mS"] \
    tune_ctrl [dict create bench tune_ctrl_dc figures {a_low 3 a_high 3 vf_a0 3 linearity_pct 1} \
        criterion "a reaches at least 0.9 in magnitude at both ends of VF, with opposite signs, and a = 0 within 60 mV of 1.8 V"] \
    trim_bank [dict create bench trim_bank_ac \
        figures {c_code0_ff 1 c_code7_ff 1 c_bit0_ff 1 c_bit2_ff 1 q_code7 1} \
        criterion "differential capacitance at 2.5 GHz rises with every code from 0 to 7"] \
    out_buffer [dict create bench out_buffer_ac figures {cin_ff 2 rin_ohm 0} \
        criterion "input conductance at 2.5 GHz at most 0.21 mS in magnitude, a tenth of the tank's own loss"] \
    bias [dict create bench bias_dc figures {vref_v 4 nbias_v 3 line_spread_mv 3 supply_ua 0} \
        criterion "VREF within 1% of 1.8 V and moving at most 1.8 mV (0.1%) from 3.0 to 3.6 V"]]
set order {vco_core tune_ctrl trim_bank out_buffer bias}
foreach block $only {
    if {$block ni $order} {
        puts stderr "blockcrossings: no block $block; blocks are $order"
        exit 2
    }
}
set chosen [expr {[llength $only] ? $only : $order}]

# CROSSINGS
# process, simdeck corner and the passives (res, cap and hbt) that follow it or oppose it
set crossings {}
foreach {process corner passives} {tt typ typ ss slow wcs ff fast bcs ss slow bcs ff fast wcs} {
    foreach temperature {-40 85} {
        foreach supply {3.0 3.6} {
            set label ${process}_${passives}_[string map {- m} $temperature]c_${supply}v
            dict set crossings $label [dict create process $process corner $corner passives $passives \
                temperature $temperature supply $supply]
        }
    }
}

set queue {}
foreach block $chosen {
    foreach label [dict keys $crossings] {
        lappend queue [list $block $label]
    }
}

# RUNS, AT MOST JOBS AT A TIME
proc launch {} {
    global queue running jobs crossings blocks folder
    while {$running < $jobs && [llength $queue]} {
        set queue [lassign $queue item]
        lassign $item block label
        set point [dict get $crossings $label]
        set bench [dict get $blocks $block bench]
        set run $folder/$block/$label
        file delete -force $run
        file mkdir [file dirname $run]
        set command [list sh tools/simdeck \
            [dict get $point corner]:[dict get $point temperature]:[dict get $point supply]:[dict get $point passives] \
            benches/blocks/$bench.sp $run]
        job_start $item $command
    }
    if {$running == 0} {
        set ::finished 1
    }
}

file mkdir $folder
launch
if {$running} {
    vwait finished
}

# FIGURES
# The last value printed under a name counts; a name printed twice (print and meas) agrees.
proc value {text name} {
    set number ""
    foreach {-> found} [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)" $text] {
        set number $found
    }
    if {[string is double -strict $number]} {
        return $number
    }
    return ""
}

proc judge {block numbers} {
    set missing {}
    dict for {name number} $numbers {
        if {$number eq ""} {
            lappend missing $name
        }
    }
    if {[llength $missing]} {
        return "no figure [join $missing {, }]"
    }
    set misses {}
    switch -- $block {
        vco_core {
            if {[dict get $numbers gneg_ms] <= 2.1} {
                lappend misses "gneg not above 2.1 mS"
            }
        }
        tune_ctrl {
            set low [dict get $numbers a_low]
            set high [dict get $numbers a_high]
            if {abs($low) < 0.9 || abs($high) < 0.9} {
                lappend misses "a short of 0.9"
            }
            if {$low * $high >= 0} {
                lappend misses "a does not change sign"
            }
            if {abs([dict get $numbers vf_a0] - 1.8) > 0.06} {
                lappend misses "a = 0 off 1.8 V"
            }
        }
        trim_bank {
            set previous ""
            for {set code 0} {$code < 8} {incr code} {
                set c [dict get $numbers c_code${code}_ff]
                if {$previous ne "" && $c <= $previous} {
                    lappend misses "code $code not above code [expr {$code - 1}]"
                }
                set previous $c
            }
        }
        out_buffer {
            if {1e3 / abs([dict get $numbers rin_ohm]) > 0.21} {
                lappend misses "input conductance over 0.21 mS"
            }
        }
        bias {
            if {abs([dict get $numbers vref_v] - 1.8) > 0.018} {
                lappend misses "VREF off 1.8 V by over 1%"
            }
            if {[dict get $numbers line_spread_mv] > 1.8} {
                lappend misses "line spread over 1.8 mV"
            }
        }
    }
    return [expr {[llength $misses] ? [join $misses ", "] : "met"}]
}

set counts [dict create run 0 missed 0 failed 0]
set tables {}
foreach block $chosen {
    set shown [dict get $blocks $block figures]
    set names [dict keys $shown]
    if {$block eq "trim_bank"} {
        set names {}
        for {set code 0} {$code < 8} {incr code} {
            lappend names c_code${code}_ff
        }
        lappend names c_bit0_ff c_bit2_ff q_code7
    }
    set header [list Process Passives "Temp (C)" "VDD (V)"]
    foreach name [dict keys $shown] {
        lappend header $name
    }
    lappend header Result
    set rows [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach label [dict keys $crossings] {
        set item [list $block $label]
        set point [dict get $crossings $label]
        set cells [list [dict get $point process] [dict get $point passives] \
            [dict get $point temperature] [dict get $point supply]]
        if {![info exists status($item)]} {
            lappend rows "| [join $cells { | }] |[string repeat { |} [dict size $shown]] not run |"
            continue
        }
        dict incr counts run
        set numbers [dict create]
        foreach name $names {
            dict set numbers $name [value $text($item) $name]
        }
        foreach {name digits} $shown {
            set number [dict get $numbers $name]
            if {$number ne ""} {
                set number [format %.${digits}f $number]
            }
            lappend cells $number
        }
        set reason [string trim [lindex [split [string trim $text($item)] \n] end]]
        set log $text($item)
        if {![catch {open $folder/$block/$label/run.log} channel]} {
            set log [read $channel]
            close $channel
        }
        foreach line [split $log \n] {
            if {[regexp {Timestep too small|aborted|[Ee]rror} $line]} {
                set reason [string trim $line]
                break
            }
        }
        set reason [string map {| /} $reason]
        if {$status($item)} {
            set verdict "failed to simulate: $reason"
            dict incr counts failed
        } else {
            set verdict [judge $block $numbers]
            if {[string match "no figure*" $verdict]} {
                dict incr counts failed
            } elseif {$verdict ne "met"} {
                dict incr counts missed
            }
        }
        lappend cells $verdict
        lappend rows "| [join $cells { | }] |"
    }
    dict set tables $block $rows
}

# REPORT
set commit [exec git rev-parse --short HEAD]
if {[exec git status --porcelain -- xschem spice benches/blocks tools] ne ""} {
    append commit " with uncommitted changes"
}
set total [expr {[llength $chosen] * [dict size $crossings]}]
set lines [list "# Block crossings" "" \
    "This file is generated by `make block-crossings` (tools/blockcrossings.tcl) from the circuit of commit $commit. Do not edit it." "" \
    "Each block is run alone on its own shortest bench in benches/blocks, at tt, ss and ff, at -40 and 85 C and at 3.0 and 3.6 V. Res, cap and HBT corners follow the process (typical at tt, wcs at ss, bcs at ff), and in a second set they oppose it (bcs at ss, wcs at ff). The drawn core's bench uses its schematic netlist, as benches/blocks/vco_core_ac.sp includes it. Every block is held to a criterion of its own, given under its table. The signoff corners are not repeated here." "" \
    "Of $total runs, [dict get $counts run] were run in this invocation, [dict get $counts missed] of them miss their criterion and [dict get $counts failed] did not finish or printed no figure. Runs in $folder." ""]
foreach block $chosen {
    lappend lines "## $block" "" \
        "Bench benches/blocks/[dict get $blocks $block bench].sp. Criterion: [dict get $blocks $block criterion]." ""
    lappend lines {*}[dict get $tables $block] ""
}
set channel [open $output w]
puts -nonewline $channel [join $lines \n]
close $channel
puts "blockcrossings: wrote $output"
exit [expr {[dict get $counts failed] ? 1 : 0}]
