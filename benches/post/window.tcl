source [file join [file dirname [info script]] common.tcl]

set window_names {
    gate_low_v gate_high_v
    g_net_low_ms g_net_high_ms
    swing_low_v swing_high_v
    shunt_low_ms shunt_high_ms
    needed_low_ms needed_high_ms
}

# Figures of one window run, read from its log
proc read_window {file} {
    if {![file isfile $file]} {
        error "$file: no such log"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    set figures [dict create]
    foreach name $::window_names {
        if {![regexp -line "^$name = (\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
            error "$file: no $name figure"
        }
        dict set figures $name $value
    }
    return $figures
}

# Margins in mS of one run. The quench margin is how far the small-signal net conductance stays
# negative with the loop at its reach. Saturation and release are judged at the swing the loop
# holds, from the shunt's own fundamental conductance there, against what 0.40 V needs.
proc window_margins {figures} {
    foreach end {low high} {
        set swing [dict get $figures swing_${end}_v]
        if {abs($swing - 0.4) > 0.004} {
            error "the driven swing at the $end end is [fmeter::Format $swing] V, not 0.40 V"
        }
    }
    dict with figures {
        return [list \
            quench_margin_ms [expr {-$g_net_low_ms}] \
            saturation_margin_ms [expr {$shunt_low_ms - $needed_low_ms}] \
            release_margin_ms [expr {$needed_high_ms - $shunt_high_ms}]]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {
        # Run folders on the command line are summed up as the least margin over them all
        set folders $::argv
        if {[llength $folders] == 0} {
            set folders [list $::env(SIGNOFF_DIR)]
        }
        set least [dict create]
        foreach folder $folders {
            set margins [window_margins [read_window [file join $folder run.log]]]
            dict for {name value} $margins {
                if {![dict exists $least $name] || $value < [dict get $least $name]} {
                    dict set least $name $value
                }
            }
        }
        dict for {name value} $least {
            figure $name $value
        }
    } message]} {
        puts stderr "window: $message"
        exit 1
    }
}
