# Verilog-A model against the transistors at one corner: block runs, fit, model card, then
# codes 0, 4 and 7 at six VF points on the model and on the whole extracted circuit.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches post common.tcl]
source [file join $root tools modelfit.tcl]

proc fail {message} {
    puts stderr "model bench: $message"
    exit 1
}

lassign [command_bench_inputs model] folder netlist header
if {![regexp -line {^\.temp\s+(\S+)} $header -> temperature]} {
    fail "the header sets no temperature"
}
set osdi [file join $root build model boxwood_vco.osdi]
if {![file isfile $osdi]} {
    fail "$osdi is missing (make all builds it)"
}
set codes {0 4 7}
set vfs {1.2 1.44 1.68 1.92 2.16 2.4}
set analysis "tran 10p 55n 0 10p"
set limit 4
cd $folder

# RUNNING DECKS

proc deck_text {title body} {
    global header netlist
    return "$title\n$header\n.include $netlist\n$body"
}

proc write_file {name text} {
    set channel [open $name w]
    puts $channel $text
    close $channel
}

# Title line and body of a deck of the project
proc read_deck {path} {
    set channel [open [file join $::root $path]]
    set text [read $channel]
    close $channel
    set lines [split $text \n]
    return [list [lindex $lines 0] [join [lrange $lines 1 end] \n]]
}

# ngspice's notes go to stderr, which would break the printed rows where the two streams meet
proc start {name} {
    return [open [list | sh -c "exec ngspice -b $name.sp < /dev/null > $name.log 2> $name.err"] r]
}

# Waits for a run; a failed run, or one whose log reports an error, ends the bench.
proc finish {name channel} {
    set failed [catch {close $channel} message]
    if {![file isfile $name.log]} {
        fail "$name: no log"
    }
    set text ""
    foreach file [list $name.log $name.err] {
        if {[file isfile $file]} {
            set log [open $file]
            append text [read $log]
            close $log
        }
    }
    if {$failed} {
        fail "ngspice failed on $name ([lindex [split $message \n] 0])"
    }
    if {[regexp -line {^(Error|ERROR).*$|simulation\(s\) aborted|Timestep too small|operating point could not be simulated} $text found]} {
        fail "$name: $found"
    }
}

# Runs the decks, at most limit at a time
proc run_decks {names} {
    global limit
    set running {}
    foreach name $names {
        if {[llength $running] >= 2 * $limit} {
            set running [lassign $running first channel]
            finish $first $channel
        }
        lappend running $name [start $name]
    }
    foreach {name channel} $running {
        finish $name $channel
    }
}

# BLOCK DECKS
foreach {name path} {
    tune benches/model/tune_ctrl_a.sp
    tank_ac benches/model/tank_ac.sp
    tank_tran benches/model/tank_tran.sp
    bank benches/blocks/trim_bank_ac.sp
} {
    lassign [read_deck $path] title body
    write_file $name.sp [deck_text $title $body]
}

# The loop shunt is copied from the agc block as netlisted, so a change of its size follows.
set channel [open $netlist]
set cells [read $channel]
close $channel
if {![regexp -nocase -line {^\s*(XMSL\s+.*)$} $cells -> shunt]} {
    fail "$netlist: no loop shunt XMSL in the agc block"
}
lassign [read_deck benches/model/loop_shunt_ac.sp] title body
if {![regsub -line {^SHUNT$} $body $shunt body]} {
    fail "benches/model/loop_shunt_ac.sp has no SHUNT line"
}
write_file shunt.sp [deck_text $title $body]
# TRANSISTORS
# One deck a code, run beside the block decks because the fit does not need them. The operating
# point of the whole circuit fails now and then for one gmin and not for its neighbours (see the
# trim bench), and then fails here.
foreach code $codes {
    set body ".include $root/spice/boxwood_vco.spice
.include $root/benches/fixture.spice
.param vf=1.8 code=$code
.save v(xdut.tankp) v(xdut.tankn)
.control
option method=gear reltol=1e-4 gmin=1e-11
alterparam bgtemp=\$temp
"
    foreach vf $vfs {
        append body "alterparam vf=$vf\nreset\n$analysis\nwrite transistor_c${code}_vf$vf.raw\n"
    }
    append body ".endc\n.end"
    write_file transistor_c$code.sp [deck_text "boxwood model bench, transistors at code $code" $body]
}
run_decks {tank_tran transistor_c0 transistor_c4 transistor_c7 tank_ac tune bank shunt}

# FIT
if {[catch {
    # a against x = VF - 1.8 V. The translinear law is linear by design, and the bend of the
    # ends (the ln((1 + a)/(1 - a)) term and the expansion towards a = +1) is smooth and one
    # sided, so a cubic holds it; a fourth order would only follow the points' noise.
    set splits [modelfit::rows tune.log split 2]
    set xs {}
    set as {}
    foreach row $splits {
        lassign $row vf a
        lappend xs [expr {$vf - 1.8}]
        lappend as $a
    }
    set fitA [modelfit::polyfit $xs $as 3]
    set residualA [modelfit::residual $fitA $xs $as]

    # small signal, every block on the tank
    set points [modelfit::rows tank_ac.log point 8]
    set ac [dict create]
    foreach row $points {
        lassign $row vf cct ccore gcore cagc gagc cbuf gbuf
        dict set ac $vf [list $cct $ccore $gcore $cagc $gagc $cbuf $gbuf]
    }

    # The core's capacitance and conductance are those at the swing. Its capacitance is k a C1
    # in the ideal VIC plus a fixed part. The splitters compress it at both ends of a alike,
    # which is odd in a and takes a cubic term, and the fixed part's own drift with the split
    # takes the quadratic one; a quadratic alone leaves about 10 fF at the ends.
    set harmonics [modelfit::rows tank_tran.log harmonic 10]
    set omega [expr {2 * acos(-1) * 2.5e9}]
    set period 4e-9
    set aCore {}
    set cCore {}
    set xsAgc {}
    set cAgc {}
    set gAgc {}
    set gSmall {}
    set ratios {}
    set detectors {}
    set amplitudes {}
    foreach row $harmonics {
        lassign $row vf vs vc is ic agcs agcc - - detector
        lassign [modelfit::admittance $vs $vc $is $ic] g b
        lassign [modelfit::admittance $vs $vc $agcs $agcc] gAgcPoint bAgcPoint
        lappend xsAgc [expr {$vf - 1.8}]
        lappend cAgc [expr {$bAgcPoint / $omega}]
        lappend gAgc $gAgcPoint
        if {![dict exists $ac $vf]} {
            error "no small-signal point at VF = $vf"
        }
        set small [lindex [dict get $ac $vf] 2]
        lappend aCore [modelfit::polyval $fitA [expr {$vf - 1.8}]]
        lappend cCore [expr {$b / $omega}]
        lappend gSmall [expr {$small * 1e-3}]
        lappend ratios [expr {$g / ($small * 1e-3)}]
        lappend detectors $detector
        lappend amplitudes [expr {2.0 * hypot($vs, $vc) / $period}]
    }
    set fitC [modelfit::polyfit $aCore $cCore 3]
    set residualC [modelfit::residual $fitC $aCore $cCore]

    # Small-signal conductance of the core against a, the same order as its capacitance
    set aSmall {}
    set gCore {}
    foreach vf [dict keys $ac] {
        lappend aSmall [modelfit::polyval $fitA [expr {$vf - 1.8}]]
        lappend gCore [expr {[lindex [dict get $ac $vf] 2] * 1e-3}]
    }
    set fitG [modelfit::polyfit $aSmall $gCore 2]

    # tanh knee from the compression of the core's conductance at the swing, over the points
    set drive [expr {[::tcl::mathop::+ {*}$amplitudes] / [llength $amplitudes]}]
    set ratio [expr {[::tcl::mathop::+ {*}$ratios] / [llength $ratios]}]
    set knee [modelfit::tanh_knee $drive $ratio]

    # The core is driven at the swing that the agc is designed to hold (0.40 V peak), and the
    # model's loop holds that swing. The detector's offset from its reference at that drive is
    # printed, since it tells how far the transistors' swing may lie from it.
    set offset [expr {[::tcl::mathop::+ {*}$detectors] / [llength $detectors]}]
    set setPoint $drive

    # The agc's detector and feed-forward shunt follow VF, taken at the swing with the loop
    # shunt at its clamp. The feed-forward shunt turns off smoothly across the range, and a
    # cubic in VF holds both its capacitance and its conductance.
    set fitCa [modelfit::polyfit $xsAgc $cAgc 3]
    set fitGa [modelfit::polyfit $xsAgc $gAgc 3]
    set residualCa [modelfit::residual $fitCa $xsAgc $cAgc]

    # tank capacitor and buffer input, small signal
    set cFixed {}
    set gFixed {}
    dict for {vf values} $ac {
        lassign $values cct ccore gcore cagc gagc cbuf gbuf
        lappend cFixed [expr {($cct + $cbuf) * 1e-15}]
        lappend gFixed [expr {$gbuf * 1e-3}]
    }

    # bank
    set bank [modelfit::figures bank.log {c_code0_ff c_bit0_ff c_bit1_ff c_bit2_ff q_code0}]
    set cBank0 [expr {[dict get $bank c_code0_ff] * 1e-15}]
    set gBank0 [expr {$omega * $cBank0 / [dict get $bank q_code0]}]

    # loop shunt, its capacitance above its off state against its conductance
    set shuntRows [modelfit::rows shunt.log shunt 3]
    lassign [lindex $shuntRows 0] - gOff cOff
    set shuntPoints {}
    foreach row $shuntRows {
        lassign $row - g c
        lappend shuntPoints [list [expr {$g - $gOff}] [expr {$c - $cOff}]]
    }
    lassign [modelfit::knee_fit $shuntPoints 0.5e-3] cLoopOn gLoopKnee

    set mean [expr {[::tcl::mathop::+ {*}$cFixed] / [llength $cFixed]}]
    set meanG [expr {[::tcl::mathop::+ {*}$gFixed] / [llength $gFixed]}]
    set parameters [dict create \
        c_fixed [expr {$mean + $cBank0}] \
        g_fixed [expr {$meanG + $gBank0}] \
        c_bit0 [expr {[dict get $bank c_bit0_ff] * 1e-15}] \
        c_bit1 [expr {[dict get $bank c_bit1_ff] * 1e-15}] \
        c_bit2 [expr {[dict get $bank c_bit2_ff] * 1e-15}] \
        a0 [lindex $fitA 0] a1 [lindex $fitA 1] a2 [lindex $fitA 2] a3 [lindex $fitA 3] \
        cc0 [lindex $fitC 0] cc1 [lindex $fitC 1] cc2 [lindex $fitC 2] cc3 [lindex $fitC 3] \
        gc0 [lindex $fitG 0] gc1 [lindex $fitG 1] gc2 [lindex $fitG 2] \
        nic_vsat $knee \
        ca0 [lindex $fitCa 0] ca1 [lindex $fitCa 1] ca2 [lindex $fitCa 2] ca3 [lindex $fitCa 3] \
        ga0 [lindex $fitGa 0] ga1 [lindex $fitGa 1] ga2 [lindex $fitGa 2] ga3 [lindex $fitGa 3] \
        swing $setPoint \
        c_loop_on $cLoopOn \
        g_loop_knee $gLoopKnee \
        f_fit [expr {$omega / (2 * acos(-1))}]]
} message]} {
    fail "fit: $message"
}
set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "unnamed"}]
set card [modelfit::card boxwood_model $parameters \
    "boxwood_vco model card, corner $corner, fitted by benches/model.tcl from the block runs in this folder"]
write_file boxwood_vco.model $card

# MODEL
write_file model.sp [modelfit::model_deck "boxwood model at codes [join $codes {, }]" $header \
    [file join $folder boxwood_vco.model] $osdi $codes $vfs $analysis model]

run_decks [list model]

# FIGURES
set errors {}
set rows {}
set vrefs {}
foreach code $codes {
    foreach vf $vfs {
        set label c${code}_vf[string map {. p} $vf]
        if {[catch {
            set model [dict get [fmeter::measure model_c${code}_vf$vf.raw v(outp) v(outn) 45e-9 55e-9] f_hz]
            set file transistor_c${code}_vf$vf.raw
            set transistor [dict get [fmeter::measure $file $::pos $::neg 45e-9 55e-9] f_hz]
            lappend vrefs [vref_window $file 45e-9 55e-9 $temperature]
        } message]} {
            fail "$label: $message"
        }
        set error [expr {100.0 * ($model - $transistor) / $transistor}]
        figure f_${label}_mhz [expr {$model / 1e6}]
        figure t_${label}_mhz [expr {$transistor / 1e6}]
        lappend errors $label [expr {abs($error)}]
        lappend rows [format "%d,%s,%.3f,%.3f,%.4f" $code $vf [expr {$model / 1e6}] [expr {$transistor / 1e6}] $error]
    }
}
write_file compare.csv "code,vf_v,f_model_mhz,f_transistor_mhz,error_pct\n[join $rows \n]"
lassign [fmeter::worst greatest $errors] worst where
figure error_pct $worst
figure detector_offset_mv [expr {$offset * 1e3}]
figure drive_mv [expr {$drive * 1e3}]
figure nic_ratio $ratio
figure residual_a $residualA
figure residual_c_core_ff [expr {$residualC * 1e15}]
figure residual_c_agc_ff [expr {$residualCa * 1e15}]
dict for {key value} $parameters {
    switch -glob -- $key {
        c_* - cc* - ca* { figure ${key}_ff [expr {$value * 1e15}] }
        g_* - gc* - ga* { figure ${key}_ms [expr {$value * 1e3}] }
        nic_vsat - swing { figure ${key}_mv [expr {$value * 1e3}] }
        default { figure $key $value }
    }
}
print_vref $vrefs
