# Production trim at one process and supply: one measurement at 27 C and mid-scale VF,
# the trim procedure's code, then both ends of VF at -40 and 85 C.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches post common.tcl]
source [file join $root tools trim.tcl]

lassign [command_bench_inputs trim] folder netlist header
if {![regexp -line {^\.temp } $header]} {
    puts stderr "trim bench: the header sets no temperature"
    exit 1
}

# One deck a temperature; each run writes its own raw file
proc simulate {name temp code vfs} {
    global root folder netlist header vrefs
    regsub -line -all {^\.temp .*$} $header ".temp $temp" text
    set runs "alterparam bgtemp=\$temp\n"
    foreach vf $vfs {
        append runs "alterparam vf=$vf\nreset\ntran 10p 55n 0 10p\nwrite ${name}_vf$vf.raw\n"
    }
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts $channel "boxwood trim bench, $name
$text
.include $netlist
.include $root/spice/boxwood_vco.spice
.include $root/benches/fixture.spice
.param vf=1.8 code=$code
.save v(xdut.tankp) v(xdut.tankn)
.control
option method=gear reltol=1e-4 gmin=1e-11
$runs.endc
.end"
    close $channel
    set log [file join $folder $name.log]

    # The operating point of the whole circuit fails now and then for one gmin and not
    # for its neighbours, so a run whose operating point failed is tried again with
    # gmin = 1e-10, 1e-12 and 1e-13, and then counts as failed. ff with bcs HBTs at -40 C
    # and 3.3 V, code 5, needs 1e-13.
    set gmin 1e-11
    foreach retry {1e-10 1e-12 1e-13 {}} {
        set failed [catch {exec ngspice -b $deck < /dev/null >& $log} message]
        set channel [open $log]
        set text [read $channel]
        close $channel
        if {!$failed || $retry eq "" || ![string match "*operating point could not be simulated*" $text]} {
            break
        }
        set channel [open $deck]
        set body [read $channel]
        close $channel
        regsub -all "gmin=$gmin" $body "gmin=$retry" body
        set gmin $retry
        set channel [open $deck w]
        puts -nonewline $channel $body
        close $channel
        puts stderr "trim bench: $name: operating point failed, tried again with gmin=$retry"
    }
    if {$failed} {
        puts stderr "trim bench: ngspice failed on $name ($message)"
        exit 1
    }
    if {[regexp -line {^(Error|ERROR).*$|simulation\(s\) aborted|Timestep too small} $text found]} {
        puts stderr "trim bench: $name: $found"
        exit 1
    }
    set frequencies {}
    foreach vf $vfs {
        set file [file join $folder ${name}_vf$vf.raw]
        set result [fmeter::measure $file v(xdut.tankp) v(xdut.tankn) 45e-9 55e-9]
        lappend frequencies [dict get $result f_hz]
        lappend vrefs [vref_window $file 45e-9 55e-9 $temp]
    }
    return $frequencies
}

cd $folder
set vrefs {}
set fmeas [lindex [simulate measure 27 4 1.8] 0]
set choice [trim::choose $fmeas 4 [file join $root tools trim.params]]
set code [dict get $choice code]
puts "f_measured_mhz = [fmeter::Format [expr {$fmeas / 1e6}]]"
puts "code = $code"

set lows {}
set highs {}
foreach temp {-40 85} {
    set label [string map {- m} $temp]c
    lassign [simulate t$label $temp $code {1.2 2.4}] fmax fmin
    puts "fmax_${label}_mhz = [fmeter::Format [expr {$fmax / 1e6}]]"
    puts "fmin_${label}_mhz = [fmeter::Format [expr {$fmin / 1e6}]]"
    lappend lows t$temp [expr {$fmin / 1e6}]
    lappend highs t$temp [expr {$fmax / 1e6}]
}
puts "fmin_worst_mhz = [fmeter::Format [lindex [fmeter::worst greatest $lows] 0]]"
puts "fmax_worst_mhz = [fmeter::Format [lindex [fmeter::worst least $highs] 0]]"
print_vref $vrefs
