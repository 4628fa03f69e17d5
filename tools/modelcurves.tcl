# Model records for the datasheet from a signoff run of the model bench: the table of model
# against transistors, and f against VF at every code from the model alone.
# usage: tclsh tools/modelcurves.tcl SIGNOFF_OUT CORNER OUTPUT
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools fmeter.tcl]
source [file join $root tools modelfit.tcl]

proc fail {message} {
    puts stderr "modelcurves: $message"
    exit 1
}

if {$argc != 3} {
    puts stderr "usage: tclsh tools/modelcurves.tcl SIGNOFF_OUT CORNER OUTPUT"
    exit 2
}
lassign $argv out corner output
set matches [glob -nocomplain -directory $out -type d spec/model/$corner*]
if {[llength $matches] != 1} {
    fail "expected one run folder of the model bench at $corner under $out/spec/model, found [llength $matches]"
}
set run [file normalize [lindex $matches 0]]
foreach name {boxwood_vco.model compare.csv model.sp} {
    if {![file isfile [file join $run $name]]} {
        fail "$run holds no $name"
    }
}
file mkdir $output
set output [file normalize $output]

# MODEL AGAINST TRANSISTORS
set channel [open [file join $run compare.csv]]
set lines [split [string trim [read $channel]] \n]
close $channel
if {[lindex $lines 0] ne "code,vf_v,f_model_mhz,f_transistor_mhz,error_pct" || [llength $lines] != 19} {
    fail "$run/compare.csv is not the 18 points of the model bench"
}
file copy -force [file join $run compare.csv] [file join $output compare.csv]
puts [format "%4s %6s %10s %10s %8s" code vf_v model_mhz trans_mhz error_%]
foreach line [lrange $lines 1 end] {
    set fields [split $line ,]
    if {[llength $fields] != 5} {
        fail "garbled line in compare.csv: $line"
    }
    puts [format "%4d %6.2f %10.1f %10.1f %8.2f" {*}$fields]
}

# CURVES FROM THE MODEL ALONE
# The deck takes the run's own header lines for supply and temperature, none of the kit.
set channel [open [file join $run model.sp]]
set deck [read $channel]
close $channel
set header {}
foreach pattern {{^\.param vdd=.*$} {^\.temp .*$}} {
    if {![regexp -line $pattern $deck line]} {
        fail "$run/model.sp has no line matching $pattern"
    }
    lappend header $line
}
set vfs {}
for {set k 0} {$k < 25} {incr k} {
    lappend vfs [format %.2f [expr {1.2 + 0.05 * $k}]]
}
set codes {0 1 2 3 4 5 6 7}
set folder [file join $output curves]
file mkdir $folder
set channel [open [file join $folder .spiceinit] w]
puts $channel "set num_threads=1"
close $channel
set text [modelfit::model_deck "boxwood model curves, corner $corner" [join $header \n] \
    [file join $run boxwood_vco.model] [file join $root build model boxwood_vco.osdi] \
    $codes $vfs "tran 10p 55n 0 10p" curve]
set channel [open [file join $folder curves.sp] w]
puts $channel $text
close $channel
cd $folder
if {[catch {exec env SPICE_USERINIT_DIR=$folder ngspice -b curves.sp < /dev/null > curves.log 2>@1} message]} {
    fail "ngspice failed on the curves ($message)"
}
set rows {}
foreach code $codes {
    foreach vf $vfs {
        if {[catch {fmeter::measure curve_c${code}_vf$vf.raw v(outp) v(outn) 45e-9 55e-9} result]} {
            fail "code $code, VF $vf: $result"
        }
        lappend rows [format "%d,%s,%.3f" $code $vf [expr {[dict get $result f_hz] / 1e6}]]
    }
}
set channel [open [file join $output curves.csv] w]
puts $channel "code,vf_v,f_mhz\n[join $rows \n]"
close $channel
puts "modelcurves: wrote [file join $output compare.csv] and [file join $output curves.csv]"
