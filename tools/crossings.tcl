# Runs the two extreme points of the band at every process, temperature and supply crossing,
# and writes doc/crossings.md.
# usage: tclsh tools/crossings.tcl [--only "LABEL ..."] [--jobs N] [--output FILE]

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root tools jobs.tcl]
set job_name crossings
set folder build/crossings
set output doc/crossings.md
set jobs 6
set only {}
set arguments $argv
while {[llength $arguments]} {
    set arguments [lassign $arguments option value]
    switch -- $option {
        --only { set only $value }
        --jobs { set jobs $value }
        --output { set output $value }
        default {
            puts stderr "crossings: unknown option \"$option\""
            exit 2
        }
    }
}
if {![string is integer -strict $jobs] || $jobs < 1 || $jobs > 6} {
    puts stderr "crossings: --jobs must be 1 to 6"
    exit 2
}

# POINTS
# process, simdeck corner, passives and HBTs
set processes {tt typ typ ss slow wcs ff fast bcs}
set points {}
foreach {process corner passives} $processes {
    foreach temperature {-40 85} {
        foreach supply {3.0 3.6} {
            foreach {code vf} {0 1.2 7 2.4} {
                set label ${process}_[string map {- m} $temperature]c_${supply}v_code$code
                dict set points $label [dict create process $process corner $corner passives $passives \
                    temperature $temperature supply $supply code $code vf $vf]
            }
        }
    }
}
foreach label $only {
    if {![dict exists $points $label]} {
        puts stderr "crossings: no point $label; labels look like [lindex [dict keys $points] 0]"
        exit 2
    }
}
set queue [expr {[llength $only] ? $only : [dict keys $points]}]

# RUNS, AT MOST JOBS AT A TIME
set deck benches/crossing.sp
proc launch {} {
    global queue running jobs points folder deck
    while {$running < $jobs && [llength $queue]} {
        set queue [lassign $queue label]
        set point [dict get $points $label]
        file delete -force $folder/$label
        set command [list env {POST=tclsh benches/post/crossing.tcl} sh tools/simdeck \
            [dict get $point corner]:[dict get $point temperature]:[dict get $point supply] \
            $deck $folder/$label code=[dict get $point code] vf=[dict get $point vf]]
        job_start $label $command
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

# OPERATING POINT RETRIES
# The operating point fails at ff, -40 C, 3.6 V with the sign-off's gmin of 1e-11 and converges
# with 1e-12, so a point whose operating point failed runs once more with that gmin.
set retried {}
foreach label [dict keys $points] {
    if {[info exists status($label)] && $status($label) && [file exists $folder/$label/run.log]} {
        set channel [open $folder/$label/run.log]
        set log [read $channel]
        close $channel
        if {[string match "*operating point could not be simulated*" $log]} {
            lappend retried $label
        }
    }
}
if {[llength $retried]} {
    set deck $folder/crossing_gmin.sp
    set channel [open benches/crossing.sp]
    set body [read $channel]
    close $channel
    if {![regsub -line {^\.include benches/fixture\.spice$} $body "&\n.option gmin=1e-12" body]} {
        puts stderr "crossings: benches/crossing.sp does not include benches/fixture.spice"
        exit 1
    }
    set channel [open $deck w]
    puts -nonewline $channel $body
    close $channel
    puts "crossings: operating point failed at [join $retried {, }]; running again with gmin = 1e-12"
    set queue $retried
    set finished 0
    launch
    if {$running} {
        vwait finished
    }
}

# RESULTS
proc value {text name} {
    if {[regexp -line "^$name = (\\S+)$" $text -> number] && [string is double -strict $number]} {
        return $number
    }
    return ""
}

set rows {}
set counts [dict create run 0 missed 0 failed 0]
foreach label [dict keys $points] {
    set point [dict get $points $label]
    set cells [list [dict get $point process] [dict get $point passives] [dict get $point temperature] \
        [dict get $point supply] [dict get $point code] [dict get $point vf]]
    if {![info exists status($label)]} {
        lappend rows [concat $cells {"" "" "" "" "" "" "not run"}]
        continue
    }
    dict incr counts run
    set out $text($label)
    set numbers {}
    foreach name {f_mhz swing_mv vce_max_v vref_window_v vref_error_pct} digits {1 1 3 4 3} {
        set number [value $out $name]
        if {$number ne ""} {
            set number [format %.${digits}f $number]
        }
        lappend numbers $number
    }
    lassign $numbers f swing vce vref vrefError
    set lastLine [string trim [lindex [split [string trim $out] \n] end]]
    if {$status($label) && ![file exists $folder/$label/crossing.raw]} {
        set verdict "failed to simulate: [string map {| /} $lastLine]"
        dict incr counts failed
    } elseif {$status($label)} {
        set verdict "measurement failed: [string map {| /} $lastLine]"
        dict incr counts failed
    } else {
        set misses {}
        if {$f eq ""} {
            lappend misses "does not oscillate"
        }
        if {$swing ne "" && $swing < 300} {
            lappend misses "swing under 300 mV"
        }
        if {$vce ne "" && $vce > 1.5} {
            lappend misses "VCE over 1.5 V"
        }
        if {$vrefError ne "" && $vrefError > 0.1} {
            lappend misses "VREF not settled"
        }
        if {[llength $misses]} {
            dict incr counts missed
        }
        set verdict [expr {[llength $misses] ? [join $misses ", "] : "met"}]
    }
    if {$label in $retried} {
        append verdict " (gmin 1e-12)"
    }
    lappend rows [concat $cells [list $f $swing $vce $vref $vrefError [format %.0f $seconds($label)] $verdict]]
}

# REPORT
set commit [exec git rev-parse --short HEAD]
if {[exec git status --porcelain -- xschem spice benches tools] ne ""} {
    append commit " with uncommitted changes"
}
set total [dict size $points]
set lines [list "# Crossings" "" \
    "This file is generated by `make crossings` (tools/crossings.tcl) from the circuit of commit $commit, with the drawn core extracted from its layout (wiring capacitance only) and the other blocks as schematics. Do not edit it." "" \
    "The signoff corners pair slow process with cold and low supply and fast process with hot and high supply. Here we run the two extreme points of the band, code 0 at VF = 1.2 V (highest frequency) and code 7 at VF = 2.4 V (lowest), at each process with both ends of the temperature and supply ranges. Passives and HBTs follow the process: typical at tt, wcs at ss and bcs at ff." "" \
    "Each run is one 55 ns transient of benches/crossing.sp, with the bandgap started from the settled levels of its own process, temperature and supply. Frequency and swing are taken from 45 to 55 ns, and the VCE maximum over every HBT of the IP for the whole transient after the operating point. VREF is the mean over the same window, and its error is the distance from the settled level in percent. A run is held to the swing (at least 300 mV) and VCE (at most 1.5 V) limits of the specification and to 0.1% of VREF. A point whose operating point fails with the sign-off's gmin of 1e-11 runs once more with 1e-12, and its result says so." "" \
    "Of $total points, [dict get $counts run] were run in this invocation, [dict get $counts missed] of them miss a limit and [dict get $counts failed] did not finish. Runs in $folder." "" \
    "| Process | Passives, HBT | Temp (C) | VDD (V) | Code | VF (V) | f (MHz) | Swing (mV) | VCE max (V) | VREF (V) | VREF error (%) | Time (s) | Result |" \
    "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
foreach row $rows {
    lappend lines "| [join $row { | }] |"
}
set channel [open $output w]
puts $channel [join $lines \n]
close $channel
puts "crossings: wrote $output"
exit [expr {[dict get $counts failed] ? 1 : 0}]
