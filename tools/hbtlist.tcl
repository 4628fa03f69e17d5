# Lists every npn13G2 of the IP with its collector and emitter nets, as ngspice names them
# under a testbench instance xdut of boxwood_vco.
# usage: tclsh tools/hbtlist.tcl SAVE_FILE PAIRS_FILE INIT_FILE NETLIST...

proc read_netlists {files} {
    set subckts [dict create]
    foreach file $files {
        set channel [open $file]
        set text [read $channel]
        close $channel

        # join continuation lines
        regsub -all {\n\+} $text { } text
        set name {}
        foreach line [split $text \n] {
            set words [regexp -all -inline {\S+} [string tolower $line]]
            if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} {
                continue
            }
            set first [lindex $words 0]
            if {$first eq ".subckt"} {
                set name [lindex $words 1]
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] < 0} { lappend ports $word }
                }
                dict set subckts $name ports $ports
                dict set subckts $name instances {}
            } elseif {$first eq ".ends"} {
                set name {}
            } elseif {$name ne "" && [string index $first 0] eq "x"} {
                set nodes {}
                foreach word [lrange $words 1 end] {
                    if {[string first = $word] >= 0} { break }
                    lappend nodes $word
                }
                set model [lindex $nodes end]
                set instances [dict get $subckts $name instances]
                lappend instances [list $first [lrange $nodes 0 end-1] $model]
                dict set subckts $name instances $instances
            }
        }
    }
    return $subckts
}

# Walks the hierarchy; map turns a subcircuit's own net names into flat names.
proc walk {subckts cell prefix map pairsVar} {
    upvar $pairsVar pairs
    foreach instance [dict get $subckts $cell instances] {
        lassign $instance name nodes model
        set flat {}
        foreach node $nodes {
            if {[dict exists $map $node]} {
                lappend flat [dict get $map $node]
            } else {
                lappend flat $prefix.$node
            }
        }
        if {$model eq "npn13g2"} {
            lappend pairs [list $prefix.$name [lindex $flat 0] [lindex $flat 2]]
        } elseif {[dict exists $subckts $model]} {
            set inner [dict create]
            foreach port [dict get $subckts $model ports] net $flat {
                if {$net eq ""} {
                    error "instance $prefix.$name of $model has too few nodes"
                }
                dict set inner $port $net
            }
            walk $subckts $model $prefix.$name $inner pairs
        }
    }
}

lassign $argv saveFile pairsFile initFile
set subckts [read_netlists [lrange $argv 3 end]]
if {![dict exists $subckts boxwood_vco]} {
    puts stderr "hbtlist: no boxwood_vco subcircuit in [lrange $argv 3 end]"
    exit 1
}

# testbench nets of xdut
set top [dict create]
foreach port [dict get $subckts boxwood_vco ports] net {vcc 0 ibias en vf t2 t1 t0 outp outn} {
    dict set top $port $net
}
set pairs {}
walk $subckts boxwood_vco xdut $top pairs
if {[llength $pairs] == 0} {
    puts stderr "hbtlist: no npn13G2 found"
    exit 1
}

set nets {}
set channel [open $pairsFile w]
foreach pair $pairs {
    puts $channel [join $pair " "]
    foreach net [lrange $pair 1 2] {
        if {$net ne "0" && $net ni $nets} { lappend nets $net }
    }
}
close $channel
set channel [open $saveFile w]
puts $channel "* written by tools/hbtlist.tcl"
foreach net $nets {
    puts $channel ".save v($net)"
}
close $channel

# The self-heating nodes start at zero for the operating point, which otherwise fails
# at -40 C with NaN in the temperature limiting of the HBT model.
set channel [open $initFile w]
puts $channel "* written by tools/hbtlist.tcl"
foreach pair $pairs {
    puts $channel ".ic v([lindex $pair 0].t)=0"
}
close $channel
puts "[llength $pairs] HBTs"
