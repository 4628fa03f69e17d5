source [file join [file dirname [info script]] common.tcl]

namespace eval noise {
    variable boltzmann 1.380649e-23
    variable inductance 3e-9          ;# both halves in series
    variable series_resistance 4.72   ;# 2.36 Ohm per half
    variable offset 1e6

    # Elements of the bench, not of the IP: the loop hold and the copy of the loads
    variable bench_instances {rhold rholdr rlink rl1r rl2r}
    variable bench_prefixes {xctr xagcr. xtrimr. xbufr.}
}

# TANK AND LEESON
proc noise::tank_q {f0} {
    variable inductance
    variable series_resistance
    return [expr {2 * acos(-1) * $f0 * $inductance / $series_resistance}]
}

proc noise::tank_rp {f0} {
    variable series_resistance
    set q [tank_q $f0]
    return [expr {$series_resistance * (1 + $q * $q)}]
}

# Phase noise in dBc/Hz at the offset from the input-referred noise current density
# (A^2/Hz across the tank), the peak differential swing and the tank's Q.
proc noise::leeson {f0 current_density swing q kelvin {offset {}}} {
    variable boltzmann
    if {$offset eq ""} { set offset $noise::offset }
    foreach {name value} [list f0 $f0 "noise density" $current_density swing $swing Q $q temperature $kelvin] {
        if {![string is double -strict $value] || $value <= 0} {
            error "noise: $name is \"$value\", not a positive number"
        }
    }
    set rp [tank_rp $f0]
    set factor [expr {$current_density / (4 * $boltzmann * $kelvin / $rp)}]
    set power [expr {$swing * $swing / (2 * $rp)}]
    set ratio [expr {$f0 / (2 * $q * $offset)}]
    set dbc [expr {10 * log10(2 * $factor * $boltzmann * $kelvin / $power * (1 + $ratio * $ratio))}]
    return [dict create dbc $dbc f_factor $factor rp_ohm $rp power_w $power]
}

# NOISE RAW FILE
# ngspice's ASCII raw file of the noise spectrum; device names may hold spaces, so the
# variable lines are split on tabs. Returns a dict of name to the value at one point.
proc noise::read_spectrum {file point} {
    if {![file isfile $file]} {
        error "noise: $file: no such raw file"
    }
    set channel [open $file r]
    set lines [split [read $channel] \n]
    close $channel
    set names {}
    set count ""
    set points ""
    set index 0
    while {$index < [llength $lines]} {
        set line [lindex $lines $index]
        incr index
        if {[regexp {^No\. Variables:\s*(\d+)} $line -> count]} continue
        if {[regexp {^No\. Points:\s*(\d+)} $line -> points]} continue
        if {[regexp {^Flags:\s*(.*)$} $line -> flags] && [string first complex $flags] >= 0} {
            error "noise: $file: complex data, not a noise spectrum"
        }
        if {$line eq "Variables:"} {
            for {set n 0} {$n < $count} {incr n} {
                set fields [split [string trimleft [lindex $lines $index] " "] \t]
                incr index
                set fields [lsearch -all -inline -not -exact $fields ""]
                if {[llength $fields] < 2 || [lindex $fields 0] != $n} {
                    error "noise: $file: garbled variable line $n"
                }
                lappend names [lindex $fields 1]
            }
            continue
        }
        if {$line eq "Values:"} break
    }
    if {$count eq "" || $points eq "" || [llength $names] != $count} {
        error "noise: $file: header without its variables"
    }
    if {[lindex $names 0] ne "frequency"} {
        error "noise: $file: first variable is \"[lindex $names 0]\", not frequency"
    }
    if {$point >= $points} {
        error "noise: $file: no point $point of $points"
    }
    set values {}
    foreach line [lrange $lines $index end] {
        foreach word [split [string trim $line]] {
            if {$word ne ""} { lappend values $word }
        }
    }
    # each point is its index followed by one value per variable
    set stride [expr {$count + 1}]
    if {[llength $values] < $points * $stride} {
        error "noise: $file: [llength $values] values for $points points of $count variables"
    }
    set result [dict create]
    set base [expr {$point * $stride}]
    foreach name $names offset [lrange $values [expr {$base + 1}] [expr {$base + $count}]] {
        if {![string is double -strict $offset]} {
            error "noise: $file: value \"$offset\" of $name is not a number"
        }
        dict set result $name $offset
    }
    return $result
}

# DEVICES
# Device totals are the onoise vectors that no other onoise vector extends with an underscore;
# the extensions are the device's own noise sources.
proc noise::device_totals {spectrum} {
    set names {}
    foreach name [dict keys $spectrum] {
        if {[string match onoise_* $name] && $name ne "onoise_spectrum"} {
            lappend names $name
        }
    }
    set totals [dict create]
    foreach name $names {
        set part 0
        foreach other $names {
            if {$other ne $name && [string match "${other}_*" $name]} {
                set part 1
                break
            }
        }
        if {!$part} {
            set value [dict get $spectrum $name]
            dict set totals [string range $name 7 end] [expr {$value * $value}]
        }
    }
    return $totals
}

# n.xcore.x12.nsg13_hv_nmos -> xcore.x12, r.xcore.x406.rt -> xcore.x406, rl1 -> rl1
proc noise::instance {device} {
    set parts [split $device .]
    if {[llength $parts] < 3} {
        return [lindex $parts end]
    }
    return [join [lrange $parts 1 end-1] .]
}

proc noise::is_bench {instance} {
    variable bench_instances
    variable bench_prefixes
    if {$instance in $bench_instances} {
        return 1
    }
    foreach prefix $bench_prefixes {
        if {[string match $prefix* $instance]} {
            return 1
        }
    }
    return 0
}

# Extracted core devices in parallel are one group, named after the schematic devices with the
# same model and nets.
proc noise::core_groups {extracted schematic} {
    set devices [dict create]
    foreach {file kind} [list $extracted extracted $schematic schematic] {
        set channel [open $file r]
        foreach line [split [read $channel] \n] {
            if {![regexp -nocase {^(X\S+)\s+(.*)$} $line -> name rest]} continue
            set words {}
            foreach word $rest {
                if {[string first = $word] >= 0} break
                lappend words [string tolower $word]
            }
            dict set devices $kind [string tolower $name] [list [lindex $words end] [lrange $words 0 end-1]]
        }
        close $channel
    }
    set groups [dict create]
    dict for {name entry} [dict get $devices extracted] {
        lassign $entry model nets
        set key "$model [join [lrange $nets 0 2] ,]"
        set label ""
        dict for {schematicName schematicEntry} [dict get $devices schematic] {
            if {$schematicEntry eq $entry} {
                lappend label $schematicName
            }
        }
        if {[llength $label]} {
            set label xcore.[join [lsort $label] /]
        } else {
            set label "xcore $model [join [lrange $nets 0 2] ,]"
        }
        dict set groups xcore.$name $label
    }
    return $groups
}

# Shares in percent of the IP's own noise at the output, largest first: {label percent count ...}
proc noise::contributors {totals groups} {
    set sums [dict create]
    set members [dict create]
    set circuit 0.0
    dict for {device power} $totals {
        set instance [instance $device]
        if {[is_bench $instance]} continue
        set label [expr {[dict exists $groups $instance] ? [dict get $groups $instance] : $instance}]
        dict set members $label $instance 1
        if {![dict exists $sums $label]} {
            dict set sums $label 0.0
        }
        dict set sums $label [expr {[dict get $sums $label] + $power}]
        set circuit [expr {$circuit + $power}]
    }
    if {$circuit <= 0} {
        error "noise: no device of the IP makes noise"
    }
    set ranked {}
    foreach {label power} [lsort -stride 2 -index 1 -real -decreasing [dict get $sums]] {
        lappend ranked $label [expr {100.0 * $power / $circuit}] [dict size [dict get $members $label]]
    }
    return $ranked
}

proc noise::log_figure {text name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
        error "noise: no $name in run.log"
    }
    return $value
}

proc noise::main {} {
    set channel [open [run_file run.log]]
    set text [read $channel]
    close $channel
    set f0 [expr {1e6 * [log_figure $text f0_mhz]}]
    set q_loaded [log_figure $text q_loaded]
    set density [log_figure $text in2]

    # swing and settling from the transient; the bench has no xdut level
    set ::pos v(tankp)
    set ::neg v(tankn)
    set file [run_file noise.raw]
    set raw [fmeter::read_raw $file $::pos $::neg]
    lassign [fmeter::differential $raw $::pos $::neg] times values
    set swing [fmeter::window_swing $times $values $::window_from $::window_to]
    set earlier [fmeter::window_swing $times $values 35e-9 45e-9]
    figure swing_mv [expr {1e3 * $swing}]
    figure swing_35_45ns_mv [expr {1e3 * $earlier}]
    figure f_osc_mhz [expr {[fmeter::frequency {*}[fmeter::differential $raw $::pos $::neg $::window_from $::window_to]] / 1e6}]

    # contributors at f0, the middle point of the spectrum
    set spectrum [read_spectrum [run_file noise_devices.raw] 1]
    set totals [device_totals $spectrum]
    set output [expr {[dict get $spectrum onoise_spectrum] ** 2}]
    set bench 0.0
    dict for {device power} $totals {
        if {[is_bench [instance $device]]} {
            set bench [expr {$bench + $power}]
        }
    }
    set bench_share [expr {$bench / $output}]
    figure bench_share_pct [expr {100 * $bench_share}]
    set groups [core_groups [file join $::project_root build extracted vco_core.spice] \
        [file join $::project_root build netlist vco_core.spice]]
    set ranked [contributors $totals $groups]
    set rank 0
    foreach {label percent count} [lrange $ranked 0 17] {
        incr rank
        puts "contributor $rank: $label ([expr {$count == 1 ? "1 device" : "$count devices"}]) [format %.1f $percent]%"
        if {$rank <= 3} {
            figure contributor${rank}_pct $percent
        }
    }

    # The noise factor and the signal power are both taken on the tank's own loss, so the
    # form takes the tank's own Q too; with the loaded Q beside them it would read low by
    # (G_loaded / G_tank)^2. The loop hold and the copy of the loads leave the density.
    set kelvin [expr {$::env(SIGNOFF_TEMP) + 273.15}]
    set q_tank [tank_q $f0]
    set result [leeson $f0 [expr {$density * (1 - $bench_share)}] $swing $q_tank $kelvin]
    figure q_tank $q_tank
    figure tank_rp_ohm [dict get $result rp_ohm]
    figure f_factor [dict get $result f_factor]
    figure pn_1mhz_dbc [dict get $result dbc]
}

if {[info exists ::env(SIGNOFF_DIR)]} {
    noise::main
}
