package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
set testDir [file join $root tests]

# SCRATCH AREA
set scratchBase /tmp
if {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)]} {
    set scratchBase $env(TMPDIR)
}
set scratch [file join $scratchBase boxwood-tests-[pid]-[clock milliseconds]]
file mkdir $scratch

# KNOWN MISSES
set knownMisses {}
set missFile [file join $testDir known_misses]
if {[file isfile $missFile]} {
    set chan [open $missFile r]
    foreach line [split [read $chan] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} {
            lappend knownMisses [lindex [split $line] 0]
        }
    }
    close $chan
}

# HELPERS FOR THE TEST FILES
set helpers {
    proc expect_close {actual expected tolerance {what value}} {
        if {![string is double -strict $actual]} {
            error "$what is \"$actual\", expected $expected"
        }
        if {abs($actual - $expected) > $tolerance * abs($expected)} {
            error "$what is $actual, expected $expected within [expr {100.0 * $tolerance}]%"
        }
    }

    proc expect_equal {actual expected {what value}} {
        if {$actual ne $expected} {
            error "$what is \"$actual\", expected \"$expected\""
        }
    }

    proc expect_error {script pattern} {
        if {![catch {uplevel 1 $script} message]} {
            error "no error from: $script"
        }
        if {![string match -nocase $pattern $message]} {
            error "error \"$message\" does not match \"$pattern\""
        }
        return $message
    }

    # Runs a tool under tclsh from the repository root; returns status, stdout and stderr.
    proc run_tool {script args} {
        set outputFile [file join $::tmpdir stdout.txt]
        set errorFile [file join $::tmpdir stderr.txt]
        set status 0
        set here [pwd]
        cd $::root
        try {
            exec [info nameofexecutable] $script {*}$args > $outputFile 2> $errorFile
        } trap CHILDSTATUS {message options} {
            set status [lindex [dict get $options -errorcode] 2]
        } finally {
            cd $here
        }
        set result [dict create status $status]
        foreach {key file} [list stdout $outputFile stderr $errorFile] {
            set chan [open $file r]
            dict set result $key [string trimright [read $chan] \n]
            close $chan
        }
        return $result
    }

    # A failing run must say why on one line and print no figure.
    proc expect_tool_error {status pattern script args} {
        set run [run_tool $script {*}$args]
        if {[dict get $run status] != $status} {
            error "exit status [dict get $run status], expected $status (stderr: [dict get $run stderr])"
        }
        if {[dict get $run stdout] ne ""} {
            error "printed \"[dict get $run stdout]\" on failure"
        }
        set errors [dict get $run stderr]
        if {[llength [split $errors \n]] != 1} {
            error "stderr is not one line: $errors"
        }
        if {![string match -nocase $pattern $errors]} {
            error "stderr \"$errors\" does not match \"$pattern\""
        }
    }

    # Parses "name = value" lines into a dict.
    proc parse_output {text} {
        set result [dict create]
        foreach line [split $text \n] {
            if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
                dict set result $name $value
            }
        }
        return $result
    }
}

# CASE RUNNER
set passed 0
set failed {}

proc run_case {child name body} {
    global passed failed knownMisses
    if {[catch {$child eval $body} message]} {
        set tag FAIL
        if {$name in $knownMisses} {
            set tag "FAIL (known miss)"
        }
        puts "$tag $name: [lindex [split $message \n] 0]"
        lappend failed $name
    } else {
        puts "ok   $name"
        incr passed
    }
}

foreach file [lsort [glob -nocomplain -directory $testDir test_*.tcl]] {
    set label [file rootname [file tail $file]]
    set child [interp create]
    set tmpdir [file join $scratch $label]
    file mkdir $tmpdir
    $child eval [list set ::root $root]
    $child eval [list set ::tmpdir $tmpdir]
    $child eval $helpers
    $child alias case run_case $child
    if {[catch {$child eval [list source $file]} message]} {
        puts "FAIL $label.load: [lindex [split $message \n] 0]"
        lappend failed $label.load
    }
    interp delete $child
}

# SUMMARY
set unexpected {}
foreach name $failed {
    if {$name ni $knownMisses} {
        lappend unexpected $name
    }
}
if {[llength $failed]} {
    puts "scratch files kept in $scratch"
} elseif {![info exists env(BOXWOOD_KEEP_SCRATCH)]} {
    file delete -force $scratch
}
puts "$passed passed, [llength $failed] failed"
exit [expr {[llength $unexpected] ? 1 : 0}]
