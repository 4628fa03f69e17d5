set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root tools jobs.tcl]
set job_name modes
set set modes
set output {}
set jobs 3
set only {}
set chosenCorners {}
set arguments $argv
while {[llength $arguments]} {
    set arguments [lassign $arguments option value]
    switch -- $option {
        --only { set only $value }
        --corners { set chosenCorners $value }
        --jobs { set jobs $value }
        --output { set output $value }
        --set { set set $value }
        default {
            puts stderr "modes: unknown option \"$option\"; options are --set modes|grids, --only \"BENCH ...\", --corners \"CORNER ...\", --jobs N, --output FILE"
            exit 2
        }
    }
}
if {![string is integer -strict $jobs] || $jobs < 1 || $jobs > 6} {
    puts stderr "modes: --jobs must be 1 to 6"
    exit 2
}
if {$set ni {modes grids}} {
    puts stderr "modes: --set must be modes or grids"
    exit 2
}
set folder build/$set
if {$output eq ""} {
    set output doc/$set.md
}

# CORNERS
# name, simdeck corner, MOS process, passives and HBTs, temperature, supply
set corners {}
foreach {name spec process passives temperature supply} {
    typ         typ               tt typ   27 3.3
    slow        slow              ss wcs  -40 3.0
    fast        fast              ff bcs   85 3.6
    slow_hot    slow_hot          ss wcs   85 3.0
    ss_bcs_cold slow:-40:3.0:bcs  ss bcs  -40 3.0
    ss_bcs_hot  slow:85:3.0:bcs   ss bcs   85 3.0
    ff_wcs_cold fast:-40:3.6:wcs  ff wcs  -40 3.6
    ff_wcs_hot  fast:85:3.6:wcs   ff wcs   85 3.6
} {
    dict set corners $name [dict create spec $spec process $process passives $passives \
        temperature $temperature supply $supply]
}
set lockCorners {typ slow fast slow_hot}
set oppositeCorners {ss_bcs_cold ss_bcs_hot ff_wcs_cold ff_wcs_hot}

# BENCHES
# Each figure has its heading and digits, and its limit where a row holds it. The steady bench at
# 50 uA runs at the opposite corners only, because the tuning bench holds the sign-off corners.
set restart {t90_ns "t90 (ns)" 2 peak_mv "Peak (mV)" 1 vce_max_v "VCE max (V)" 3 swing_before_mv "Swing before (mV)" 1
    swing_mv "Swing (mV)" 1 vref_error_pct "VREF error (%)" 3}
set steady {f_mhz "f (MHz)" 1 swing_mv "Swing (mV)" 1 vce_max_v "VCE max (V)" 3 vref_error_pct "VREF error (%)" 3}
set restartLimits {t90_ns {max 20 "t90 over 20 ns"} vce_max_v {max 1.5 "VCE over 1.5 V"}}
set steadyLimits {swing_mv {min 300 "swing under 300 mV"} vce_max_v {max 1.5 "VCE over 1.5 V"}}
set benches [dict create \
    wakeup [dict create title "Wake-up after 50 ns of standby" deck benches/wakeup.sp \
        post {tclsh benches/post/wakeup.tcl} params {} corners [concat $lockCorners $oppositeCorners] \
        figures $restart limits $restartLimits] \
    wakeup_long [dict create title "Wake-up after 1 us of standby" deck benches/wakeup.sp \
        post {tclsh benches/post/wakeup.tcl} params {standby=1u} corners [concat $lockCorners $oppositeCorners] \
        figures $restart limits $restartLimits] \
    wakeup_powerup [dict create title "First enable after a power-up with EN low" deck benches/wakeup_powerup.sp \
        post {tclsh benches/post/wakeup.tcl wakeup_powerup} params {} corners [concat $lockCorners $oppositeCorners] \
        figures {vref_enable_pct "VREF at enable (%)" 3 t90_ns "t90 (ns)" 2 peak_mv "Peak (mV)" 1 vce_max_v "VCE max (V)" 3
            swing_mv "Swing (mV)" 1 vref_error_pct "VREF error (%)" 3} \
        limits $restartLimits] \
    powerup [dict create title "Power-up with EN tied to VCC" deck benches/powerup.sp \
        post {tclsh benches/post/powerup.tcl} params {} corners [concat $lockCorners $oppositeCorners] \
        figures {t300_ns "300 mV at (ns)" 1 swing_after_mv "Least after (mV)" 1 least_at_ns "Least at (ns)" 1
            swing_final_mv "Final swing (mV)" 1 vce_max_v "VCE max (V)" 3 vref_error_pct "VREF error (%)" 3} \
        limits {vce_max_v {max 1.5 "VCE over 1.5 V"} swing_after_mv {min 300 "swing under 300 mV after passing it"}
            swing_final_mv {min 300 "final swing under 300 mV"}}] \
    ibias_45u [dict create title "Steady state at IBIAS = 45 uA" deck benches/crossing.sp \
        post {tclsh benches/post/crossing.tcl} params {ibias=45u} corners [concat $lockCorners $oppositeCorners] \
        figures $steady limits $steadyLimits] \
    ibias_55u [dict create title "Steady state at IBIAS = 55 uA" deck benches/crossing.sp \
        post {tclsh benches/post/crossing.tcl} params {ibias=55u} corners [concat $lockCorners $oppositeCorners] \
        figures $steady limits $steadyLimits] \
    opposite [dict create title "Steady state at the opposite corners, IBIAS = 50 uA" deck benches/crossing.sp \
        post {tclsh benches/post/crossing.tcl} params {} corners $oppositeCorners \
        figures $steady limits $steadyLimits]]

# GRIDS OF THE OTHER PROJECT ROWS
# Each bench runs at its own points, given as code and VF pairs; the mode benches run at both band ends.
set bandEnds {0 1.2 7 2.4}
set windowPoints {0 1.2 0 2.4 7 1.2 7 2.4}
dict set benches supply_step [dict create title "Supply steps of 100 mV" deck benches/supply_step.sp \
    post {tclsh benches/post/supply_step.tcl} params {} corners $lockCorners \
    figures {mhz_per_v "Pushing (MHz/V)" 1 swing_min_mv "Least swing (mV)" 1 vce_max_v "VCE max (V)" 3 vref_error_pct "VREF error (%)" 4} \
    limits {mhz_per_v {max 60 "pushing over 60 MHz/V"} swing_min_mv {min 300 "swing under 300 mV"}}]
dict set benches setpoint [dict create title "Set-point step" deck benches/setpoint.sp \
    post {tclsh benches/post/setpoint.tcl} params {} corners $lockCorners points {4 1.8} \
    figures {ringing_pct "Ringing (%)" 2 swing_after_mv "Swing after (mV)" 1} \
    limits {ringing_pct {max 25 "ringing over 25%"}}]
dict set benches window [dict create title "Shunt window" deck benches/window.sp \
    post {tclsh benches/post/window.tcl} params {} corners [concat $lockCorners {ss_bcs_hot ff_wcs_cold}] \
    points $windowPoints \
    figures {quench_margin_ms "Quench margin (mS)" 2 saturation_margin_ms "Saturation margin (mS)" 2} \
    limits {quench_margin_ms {min 0 "quench margin under 0"} saturation_margin_ms {min 0 "saturation margin under 0"}}]

proc points_of {bench} {
    if {[dict exists $bench points]} {
        return [dict get $bench points]
    }
    return $::bandEnds
}

# The longest runs go first, so that the last ones end close together
if {$set eq "modes"} {
    set order {wakeup wakeup_long wakeup_powerup powerup ibias_45u ibias_55u opposite}
    set longestFirst {wakeup_long powerup wakeup wakeup_powerup ibias_45u ibias_55u opposite}
} else {
    set order {supply_step setpoint window}
    set longestFirst {supply_step setpoint window}
}
foreach name $only {
    if {$name ni $order} {
        puts stderr "modes: no bench $name; benches are $order"
        exit 2
    }
}
foreach name $chosenCorners {
    if {![dict exists $corners $name]} {
        puts stderr "modes: no corner $name; corners are [dict keys $corners]"
        exit 2
    }
}

set queue {}
foreach name $longestFirst {
    if {[llength $only] && $name ni $only} {
        continue
    }
    foreach corner [dict get $benches $name corners] {
        if {[llength $chosenCorners] && $corner ni $chosenCorners} {
            continue
        }
        foreach {code vf} [points_of [dict get $benches $name]] {
            lappend queue [list $name $corner $code $vf]
        }
    }
}

# RUNS, AT MOST JOBS AT A TIME
# retried holds the option of a run that failed with the sign-off's options, and decks the copy of
# a deck with that option
set retried {}
set decks {}
proc launch {} {
    global queue running jobs benches corners folder decks retried
    while {$running < $jobs && [llength $queue]} {
        set queue [lassign $queue item]
        lassign $item name corner code vf
        set bench [dict get $benches $name]
        set deck [dict get $bench deck]
        if {[dict exists $retried $item]} {
            set deck [dict get $decks [list $deck [dict get $retried $item]]]
        }
        set run $folder/$name/${corner}_code${code}_vf$vf
        file delete -force $run
        file mkdir [file dirname $run]
        set command [list env POST=[dict get $bench post] sh tools/simdeck [dict get $corners $corner spec] \
            $deck $run code=$code vf=$vf {*}[dict get $bench params]]
        job_start $item $command
    }
    if {$running == 0} {
        set ::finished 1
    }
}

# Why ngspice stopped, or "" when it finished
proc simulation_failure {item} {
    global folder
    lassign $item name corner code vf
    set logFile $folder/$name/${corner}_code${code}_vf$vf/run.log
    if {![file exists $logFile]} {
        return "no run.log"
    }
    set channel [open $logFile]
    set log [read $channel]
    close $channel
    if {[string match "*operating point could not be simulated*" $log]} {
        return "operating point failed"
    }
    if {[regexp {Timestep too small; time = (\S+),} $log -> time]} {
        return "timestep too small at [format %.1f [expr {$time * 1e9}]] ns"
    }
    return ""
}

proc with_option {deck option} {
    global folder
    set channel [open $deck]
    set body [read $channel]
    close $channel
    if {![regsub {\n} $body "\n.option $option\n" body]} {
        puts stderr "modes: $deck has no line after its title"
        exit 1
    }
    set copy $folder/retry/[file rootname [file tail $deck]]_[string map {= _} $option].sp
    file mkdir [file dirname $copy]
    set channel [open $copy w]
    puts -nonewline $channel $body
    close $channel
    return $copy
}

file mkdir $folder
set all $queue
launch
if {$running} {
    vwait finished
}

# RETRIES
# The operating point fails at ff, -40 C, 3.6 V with the sign-off's gmin of 1e-11 and converges with
# 1e-12 (doc/failures.md). At ss with bcs passives, -40 C, it fails with gmin from 1e-13 to 1e-10 and
# converges with reltol 1e-3, which also carries the power-up at ff with wcs, 85 C, code 7 past a
# step that fails at 140 ns. A run that ngspice stopped runs again with gmin 1e-12, and then with
# reltol 1e-3, and its result says so.
foreach option {gmin=1e-12 reltol=1e-3} {
    set queue {}
    foreach item $all {
        if {$status($item) && [simulation_failure $item] ne ""} {
            lappend queue $item
            dict set retried $item $option
            set deck [dict get $benches [lindex $item 0] deck]
            if {![dict exists $decks [list $deck $option]]} {
                dict set decks [list $deck $option] [with_option $deck $option]
            }
        }
    }
    if {![llength $queue]} {
        break
    }
    puts "modes: ngspice stopped in [llength $queue] runs; running them again with $option"
    set finished 0
    launch
    if {$running} {
        vwait finished
    }
}

# RESULTS
# The last value printed under a name counts.
proc value {text name} {
    set number ""
    foreach {-> found} [regexp -all -inline -line "^$name = (\\S+)$" $text] {
        set number $found
    }
    if {[string is double -strict $number]} {
        return $number
    }
    return ""
}

proc verdict {item limits} {
    global status text folder
    set out $text($item)
    if {$status($item)} {
        set failure [simulation_failure $item]
        if {$failure ne ""} {
            return "failed to simulate: $failure"
        }
        if {![regexp {([^\n]*)\n\s+while executing} $out -> message]} {
            set message [string trim [lindex [split [string trim $out] \n] end]]
        }
        return "measurement failed: [string map {| /} $message]"
    }
    set misses {}
    dict for {figure limit} $limits {
        set number [value $out $figure]
        lassign $limit kind bar words
        if {$number eq ""} {
            lappend misses "no $figure"
        } elseif {($kind eq "max" && $number > $bar) || ($kind eq "min" && $number < $bar)} {
            lappend misses $words
        }
    }
    return [expr {[llength $misses] ? [join $misses ", "] : "met"}]
}

set counts [dict create run 0 missed 0 failed 0]
set sections {}
foreach name $order {
    set bench [dict get $benches $name]
    set names {}
    set headings {}
    set digits {}
    foreach {figure heading places} [dict get $bench figures] {
        lappend names $figure
        lappend headings $heading
        lappend digits $places
    }
    set header "| Corner | Code | VF (V) | [join $headings { | }] | Time (s) | Result |"
    set rule "|[string repeat ---| [expr {[llength $names] + 5}]]"
    set lines [list "## [dict get $bench title]" "" $header $rule]
    foreach corner [dict get $bench corners] {
        foreach {code vf} [points_of $bench] {
            set item [list $name $corner $code $vf]
            set cells [list $corner $code $vf]
            if {![info exists status($item)]} {
                lappend lines "| [join [concat $cells [lrepeat [llength $names] ""] {"" "not run"}] { | }] |"
                continue
            }
            dict incr counts run
            foreach figure $names places $digits {
                set number [value $text($item) $figure]
                if {$number ne ""} {
                    set number [format %.${places}f $number]
                }
                lappend cells $number
            }
            set result [verdict $item [dict get $bench limits]]
            if {[string match "*failed*" $result]} {
                dict incr counts failed
            } elseif {$result ne "met"} {
                dict incr counts missed
            }
            if {[dict exists $retried $item]} {
                append result " ([string map {= { }} [dict get $retried $item]])"
            }
            lappend cells [format %.0f $seconds($item)] $result
            lappend lines "| [join $cells { | }] |"
        }
    }
    lappend sections [join $lines \n]
}

# REPORT
set commit [exec git rev-parse --short HEAD]
if {[exec git status --porcelain -- xschem spice benches tools] ne ""} {
    append commit " with uncommitted changes"
}
set cornerLines [list "| Corner | MOS | Passives, HBT | Temp (C) | VDD (V) |" "|---|---|---|---|---|"]
dict for {corner point} $corners {
    lappend cornerLines "| $corner | [dict get $point process] | [dict get $point passives] | [dict get $point temperature] | [dict get $point supply] |"
}
set summary "A run that ngspice stops with the sign-off's options (gmin 1e-11, reltol 1e-4) runs again with gmin 1e-12, and then with reltol 1e-3, and its result says so. Times are the wall time of each ngspice run on one thread, $jobs at a time. Of [llength $all] runs, [dict get $counts run] were run in this invocation, [dict get $counts missed] of them miss a limit and [dict get $counts failed] did not finish. Runs in $folder."
if {$set eq "grids"} {
    set introduction [list "# Grids of the supply-step, set-point and window rows" "" \
        "This file is generated by `make grids` (tools/modes.tcl --set grids) from the circuit of commit $commit, with the drawn core extracted from its layout (wiring capacitance only) and the other blocks as schematics. Do not edit it." "" \
        "The sign-off runs each of these rows at the worst point of its grid only (signoff/boxwood.toml)." "" \
        [join $cornerLines \n] "" \
        "The supply-step bench (benches/supply_step.sp) steps VCC up by 100 mV in 1 ns at 120 ns and back at 160 ns, once the loop has settled from the held operating point, at both ends of the band. The pushing is the largest frequency excursion over 4 cycles after each step, per volt of step, and the swing is the least after the steps. Limits are 60 MHz/V and 300 mV." "" \
        "The set-point bench (benches/setpoint.sp) takes 10 uA out of the set-point tap PKS at 50 ns, code 4, VF = 1.8 V, and gives the second envelope excursion as a share of the first. The limit is 25%." "" \
        "The window bench (benches/window.sp) holds the loop gate at each end of its range and gives the tank's small-signal conductance. The quench margin (the net conductance across the tank, negated, with the gate at its reach) and the saturation margin (the shunt at the loop's reach less the shunt that 0.40 V of swing needs) must be at least 0. It runs at both codes 0 and 7 and both ends of VF, at the four sign-off corners and at the two opposite corners where the margins are least." "" \
        $summary]
} else {
set introduction [list "# Mode changes and operating-range edges" "" \
    "This file is generated by `make modes` (tools/modes.tcl) from the circuit of commit $commit, with the drawn core extracted from its layout (wiring capacitance only) and the other blocks as schematics. Do not edit it." "" \
    "Each bench runs at both ends of the band, code 0 at VF = 1.2 V and code 7 at VF = 2.4 V, at the four sign-off corners and at four corners with passives and HBTs opposite the MOS process. The sign-off runs each row at its worst point only (signoff/boxwood.toml and signoff/opposite.toml)." "" \
    [join $cornerLines \n] "" \
    "The wake-up benches (benches/wakeup.sp) start a settled oscillation from the operating point, drive EN low through 1 kOhm at 40 ns, hold it for the standby time and drive it high again, with a 1 mV kick on the tank at the EN edge. The first enable after a power-up (benches/wakeup_powerup.sp) ramps VCC in 30 ns from a discharged circuit with IBIAS ramping with it and EN low, and drives EN high at 150 ns. Each runs until 100 ns after EN returns. t90 counts from the EN edge to 90% of the swing of the last ten cycles, the peak is the largest cycle after the edge, and the VCE maximum covers every HBT of the IP from EN falling (from the start of the power-up). The settled swing and VREF are taken over the last 10 ns, and VREF at enable is the distance from its settled level over the 5 ns before the EN edge. Limits are 20 ns for t90 and 1.5 V of VCE." "" \
    "The power-up bench (benches/powerup.sp) ramps VCC in 30 ns from a discharged circuit with EN tied to VCC through 1 kOhm and IBIAS ramping with VCC, kicks the tank by 1 mV every 10 ns from 30 ns, because a run from a discharged circuit has no noise and the core comes on late, and runs for 350 ns. It gives the time at which the swing first reaches 300 mV, the least swing over 2 ns windows after that (and where it was), the swing over the last 10 ns and the VCE maximum over the whole run. The swing must stay at or above 300 mV once it has passed 300 mV, and VCE at or under 1.5 V." "" \
    "The steady-state runs are 55 ns transients of benches/crossing.sp, measured from 45 to 55 ns, at IBIAS of 45 and 55 uA (50 uA +-10%) and, at the opposite corners, at 50 uA. Their swing must be at least 300 mV and their VCE at most 1.5 V." "" \
    "benches/bandgap_levels.spice picks the bandgap's held levels and settled VREF by the rppd sheet resistance, so at the opposite corners they are those of the process that matches the resistors, and the VREF error there is against those levels." "" \
    $summary]
}
set channel [open $output w]
puts $channel [join [concat $introduction [list ""] [list [join $sections "\n\n"]]] \n]
close $channel
puts "$set: wrote $output"
exit [expr {[dict get $counts failed] ? 1 : 0}]
