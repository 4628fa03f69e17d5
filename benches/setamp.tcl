# Loop gain of the agc's set-point amplifier (MVA, MVB, MLA, MLB, CS with RC, MV into RS), broken
# at MVB's gate on a copy of the netlist. Voltage and current are injected there in turn (Middlebrook's
# double injection), so the loading of the gate stays in the figure. The agc runs alone with its pins
# at their working levels, and VREF at the corner's settled level.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches post common.tcl]

proc fail {message} {
    puts stderr "setamp bench: $message"
    exit 1
}

lassign [command_bench_inputs setamp] folder path header
set channel [open $path]
set netlist [read $channel]
close $channel

# LOOP BREAK
# MVB's gate goes onto SSB, which the deck joins to SS through a 0 V source. The HBTs' thermal
# nodes, SS, NBIAS and TS get a nodeset, because the operating point of the agc alone can diverge
# at slow and slow_hot without one.
regsub -all {\n\+} $netlist { } netlist
set inside 0
set broken 0
set hbts {}
set lines {}
foreach line [split $netlist \n] {
    set words [regexp -all -inline {\S+} $line]
    set first [string tolower [lindex $words 0]]
    if {$first eq ".subckt"} {
        set inside [expr {[string tolower [lindex $words 1]] eq "agc"}]
    } elseif {$first eq ".ends"} {
        set inside 0
    } elseif {$inside && $first eq "xmvb"} {
        if {[string tolower [lindex $words 2]] ne "ss"} {
            fail "MVB's gate is on [lindex $words 2], not SS"
        }
        set line [join [lreplace $words 2 2 SSB]]
        incr broken
    } elseif {$inside && [string index $first 0] eq "x" && [lsearch -nocase $words npn13g2] >= 0} {
        lappend hbts "v(xagc.$first.t)=0"
    }
    lappend lines $line
}
if {$broken != 1} {
    fail "found $broken instances XMVB in subcircuit agc, expected one"
}
if {[llength $hbts] == 0} {
    fail "no npn13G2 in subcircuit agc"
}
set channel [open [file join $folder agc_broken.spice] w]
puts $channel [join $lines \n]
close $channel

# DECK
set deck [file join $folder setamp.sp]
set channel [open $deck w]
puts $channel "agc set-point amplifier loop gain
$header
.include [file join $folder agc_broken.spice]
.include [file join $root benches bandgap_levels.spice]

* PINS AT THEIR WORKING LEVELS
vcc vcc 0 {vdd}
ibias vcc nbias 50u
xmn1 nbias nbias 0 0 sg13_hv_nmos w=5u l=1u ng=1 m=1
vref vref 0 {bg_vref}
vct ct 0 {vdd-0.42}
vf vf 0 1.8
vens ens 0 {vdd}
vensb ensb 0 0
xagc vcc ct ct ct vf vref nbias ens ensb 0 agc
.nodeset [join $hbts { }] v(xagc.ss)={bg_vref} v(nbias)=1.0 v(xagc.ts)=0.8

* INJECTION
* vbrk raises SSB over SS by av; ibrk drives ai into SSB
.param av=1 ai=0
vbrk xagc.ssb xagc.ss dc 0 ac {av}
ibrk 0 xagc.ssb dc 0 ac {ai}

.control
alterparam bgtemp=\$temp
reset
ac dec 50 1e4 1e10
alterparam av=0
alterparam ai=1
reset
ac dec 50 1e4 1e10

* Tv = -v(SS)/v(SSB), Ti = i(SS side)/i(gate side), T = (Tv Ti - 1)/(Tv + Ti + 2)
let tv = -ac1.v(xagc.ss)/ac1.v(xagc.ssb)
let iy = ac2.i(vbrk)
let ti = iy/(1 - iy)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac dc_gain_db find loop_db at=1e4
meas ac dc_phase_deg find loop_deg at=1e4
meas ac crossover_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg when loop_db=0 fall=1
let pm = 180 + phase_deg
let fc = crossover_hz/1e6
echo \"pm_deg = \$&pm\"
echo \"crossover_mhz = \$&fc\"
echo \"gain_db = \$&dc_gain_db\"
echo \"dc_phase_deg = \$&dc_phase_deg\"
.endc
.end"
close $channel

# RUN
cd $folder
if {[catch {exec ngspice -b $deck < /dev/null > setamp.log 2> setamp.err} message]} {
    fail "ngspice failed ($message)"
}
set channel [open setamp.log]
set text [read $channel]
close $channel
if {[regexp -line {^(Error|ERROR).*$|^.*(operating point failed|solution failed|meas.* failed).*$|simulation\(s\) aborted} $text found]} {
    fail "$found"
}
foreach name {pm_deg crossover_mhz gain_db dc_phase_deg} {
    if {![regexp -line "^$name = (\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
        fail "ngspice printed no $name"
    }
    set figures($name) $value
}

# A loop whose feedback is positive at DC starts near 180 degrees, and its margin would read
# near 360 degrees, so it fails here instead.
if {abs($figures(dc_phase_deg)) > 90} {
    fail "the loop gain's phase at 10 kHz is $figures(dc_phase_deg) degrees, so its feedback is not negative"
}
foreach name {pm_deg crossover_mhz gain_db} {
    puts [format "%s = %.4g" $name $figures($name)]
}
