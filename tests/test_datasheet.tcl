source [file join $::root tools datasheet.tcl]

set generator [file join $::root tools datasheet.tcl]
set pi [expr {acos(-1)}]

proc scratch {name} {
    return [file join $::tmpdir $name]
}

proc write_file {file text} {
    file mkdir [file dirname $file]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    return $file
}

# Binary raw file of a transient with the tank nodes, as ngspice writes it
proc write_tank_raw {file times positive negative} {
    set header "Title: datasheet test signal\nDate: none\nPlotname: Transient Analysis\nFlags: real\n"
    append header "No. Variables: 3\nNo. Points: [llength $times]\nVariables:\n"
    append header "\t0\ttime\ttime\n\t1\tv(xdut.tankp)\tvoltage\n\t2\tv(xdut.tankn)\tvoltage\n"
    set flat {}
    foreach t $times p $positive n $negative {
        lappend flat $t $p $n
    }
    set channel [open $file wb]
    puts -nonewline $channel "${header}Binary:\n[binary format q* $flat]"
    close $channel
}

proc sine_raw {file frequency amplitude duration step {start 0.0} {rise 0.0}} {
    set times {}
    set positive {}
    set negative {}
    for {set i 0} {$i * $step <= $duration} {incr i} {
        set t [expr {$i * $step}]
        set level $amplitude
        if {$t < $start} {
            set level 0.0
        } elseif {$rise > 0} {
            set level [expr {$amplitude * (1 - exp(-($t - $start) / $rise))}]
        }
        set v [expr {0.5 * $level * sin(2 * $::pi * $frequency * $t)}]
        lappend times $t
        lappend positive [expr {1.5 + $v}]
        lappend negative [expr {1.5 - $v}]
    }
    write_tank_raw $file $times $positive $negative
}

# NETLISTS
# the merged core repeats its cell name in its own title line, under signoff's line
case datasheet.netlists_first_mention {
    set run [scratch netlists_run]
    write_file [file join $run spec codes typ cells.spice] \
        "* The cells of bench codes\n* vco_core, extracted by the project\n* vco_core\n.subckt vco_core A B\n.ends\n* bias\n.subckt bias A\n.ends\n"
    set netlists [sheet::run_netlists $run]
    expect_equal [dict get $netlists vco_core] extracted "core taken as extracted"
    expect_equal [dict get $netlists bias] schematic "bias taken as schematic"
}

# MARGINS
# 2400 MHz at most against 2323.9 leaves 76.1 MHz; a figure over a max has a negative margin
case datasheet.margin_known {
    expect_close [sheet::margin 2323.9 {max 2400}] 76.1 1e-9 "margin under a max"
    expect_close [sheet::margin 328.6 {min 300}] 28.6 1e-9 "margin over a min"
    expect_close [sheet::margin 1.62 {max 1.5}] -0.12 1e-9 "margin over a max"
    expect_close [sheet::margin 2460 {min 2400 max 2600}] 60 1e-9 "two-sided margin, low side"
    expect_close [sheet::margin 2580 {min 2400 max 2600}] 20 1e-9 "two-sided margin, high side"
    expect_error {sheet::margin 1 {}} "*no limit*"
}

case datasheet.worst_both_orders {
    expect_equal [lrange [sheet::worst_entry {a 1.2 b 1.6} {max 1.5}] 0 1] {1.6 b} "worst of a max row"
    expect_equal [lrange [sheet::worst_entry {b 1.6 a 1.2} {max 1.5}] 0 1] {1.6 b} "worst of a max row, reversed"
    expect_equal [lrange [sheet::worst_entry {x 330 y 310} {min 300}] 0 1] {310 y} "worst of a min row"
    expect_equal [lrange [sheet::worst_entry {y 310 x 330} {min 300}] 0 1] {310 y} "worst of a min row, reversed"
    expect_equal [lindex [sheet::worst_entry {low 2410 high 2580} {min 2400 max 2600}] 1] low "two-sided"
    expect_equal [lindex [sheet::worst_entry {high 2580 low 2410} {min 2400 max 2600}] 1] low "two-sided, reversed"
    expect_error {sheet::worst_entry {a 1.2 b x} {max 1.5}} "*not a number*"
}

case datasheet.corner_of {
    expect_equal [sheet::corner_of "slow_hot vdd=3.0"] slow_hot corner
    expect_equal [sheet::corner_of "typ sample 3"] typ corner
    expect_equal [sheet::place_words "slow vdd=3.6"] "3.6 V" words
}

# TUNING GAIN
# 2.5, 2.4 and 2.2 GHz at 1.0, 1.5 and 2.0 V fall by 200 and 400 MHz/V
case datasheet.point_gains_known {
    set gains [sheet::point_gains {1.0 1.5 2.0} {2.5e9 2.4e9 2.2e9}]
    expect_close [lindex $gains 0] 1.25 1e-9 "first VF"
    expect_close [lindex $gains 1] -200 1e-9 "first gain"
    expect_close [lindex $gains 3] -400 1e-9 "second gain"
    expect_error {sheet::point_gains {1.5 1.0} {2.4e9 2.5e9}} "*must rise*"
    expect_error {sheet::point_gains {1.0} {2.5e9}} "*two or more*"
}

# Six raw files at -400 MHz/V about 2.5 GHz at 1.8 V; the bench's printed mean must agree
set gainFolder [scratch gain]
foreach vf {1.32 1.512 1.704 1.896 2.088 2.28} {
    file mkdir $gainFolder
    sine_raw [file join $gainFolder gain_vf$vf.raw] [expr {2.5e9 - 400e6 * ($vf - 1.8)}] 0.4 56e-9 5e-12
}

case datasheet.gain_curve_known {
    write_file [file join $::gainFolder post.log] "gain_mean_mhz_per_v = -400.0\ndeviation_pct = 0.0\n"
    set gains [sheet::gain_curve $::gainFolder]
    expect_equal [llength $gains] 10 "gain list length"
    foreach {vf gain} $gains {
        expect_close $gain -400 0.002 "gain at $vf V"
    }
}

case datasheet.gain_curve_disagrees {
    write_file [file join $::gainFolder post.log] "gain_mean_mhz_per_v = -200.0\n"
    expect_error {sheet::gain_curve $::gainFolder} "*bench printed -200.0*"
    file delete [file join $::gainFolder post.log]
    expect_error {sheet::gain_curve $::gainFolder} "*printed no gain_mean*"
}

# START-UP ENVELOPE
# 0.3 V peak switched on at 10 ns with a 2 ns time constant: half the swing 1.39 ns after
# enable, 95% of it after 6 ns
case datasheet.startup_envelope_known {
    set file [scratch startup.raw]
    sine_raw $file 2.5e9 0.3 40e-9 5e-12 10e-9 2e-9
    set raw [fmeter::read_raw $file v(xdut.tankp) v(xdut.tankn)]
    set envelope [sheet::startup_envelope {*}[fmeter::differential $raw v(xdut.tankp) v(xdut.tankn)] 10e-9]
    set half {}
    foreach {t amplitude} $envelope {
        if {$half eq "" && $amplitude >= 0.15} {
            set half $t
        }
        if {abs($t - 6e-9) < 0.2e-9} {
            expect_close $amplitude [expr {0.3 * (1 - exp(-3.0))}] 0.03 "amplitude 6 ns after enable"
        }
    }
    if {$half eq "" || $half < 1.0e-9 || $half > 1.9e-9} {
        error "half swing at $half s from enable, expected about 1.39 ns"
    }
}

case datasheet.startup_envelope_short {
    set file [scratch short.raw]
    sine_raw $file 2.5e9 0.3 3e-9 5e-12
    set raw [fmeter::read_raw $file v(xdut.tankp) v(xdut.tankn)]
    expect_error {sheet::startup_envelope {*}[fmeter::differential $raw v(xdut.tankp) v(xdut.tankn)] 0} "*only*cycles*"
}

case datasheet.enable_time {
    set deck [write_file [scratch run.sp] ".param ten=1n kick=0.3m\n* bench\n.param vf=2.4 code=0 ten=40n kick=13u\n"]
    expect_close [sheet::enable_time $deck] 40e-9 1e-9 "enable time"
    write_file $deck ".param vf=2.4\n"
    expect_error {sheet::enable_time $deck} "*no ten parameter*"
}

# INPUTS OF THE RUN
set valuesHeader "row,where,value,unit,netlist\n"

case datasheet.values_known {
    set run [scratch run_known]
    write_file [file join $run spec values.csv] "${::valuesHeader}step_vce,slow,1.55596709,V,schematic\nstep_vce,fast,1.27,V,schematic\n"
    set values [sheet::read_values $run]
    expect_equal [llength $values] 2 rows
    expect_equal [dict get [lindex $values 0] where] slow where
}

case datasheet.values_missing {
    set run [scratch run_empty]
    file mkdir $run
    expect_tool_error 1 "*values.csv*" $::generator --run $run --plots [scratch none.txt] --out [scratch out.md]
}

case datasheet.values_garbled {
    set run [scratch run_garbled]
    write_file [file join $run spec values.csv] "${::valuesHeader}step_vce,slow,1.55,V,schematic\nstep_vce,fast,n/a,V,schematic\n"
    expect_tool_error 1 "*value is not a number*" $::generator --run $run --plots [scratch none.txt] --out [scratch out.md]
    write_file [file join $run spec values.csv] "row,where,figure,unit\nstep_vce,slow,1.55,V\n"
    expect_tool_error 1 "*header*" $::generator --run $run --plots [scratch none.txt] --out [scratch out.md]
    write_file [file join $run spec values.csv] "${::valuesHeader}step_vce,slow,1.55,V\n"
    expect_tool_error 1 "*4 fields*" $::generator --run $run --plots [scratch none.txt] --out [scratch out.md]
}

# A two-row table: one met with figures, one not measured
proc small_table {status} {
    return "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Highest VCE over the steps | at most 1.5 | 1.556 | V | slow | 1.271 | 1.556 | $status |
| Phase noise | at most -100 |  | dBc/Hz |  |  |  | not measured (stretch) |
"
}
set smallConfig {spec {{name step_vce about {Highest VCE over the steps} unit V} {name phase_noise about {Phase noise} unit dBc/Hz stretch true}}}

case datasheet.results_known {
    set run [scratch run_table]
    write_file [file join $run spec table.md] [small_table "missed on the schematic"]
    set values [list {row step_vce where slow value 1.556 unit V netlist schematic} \
        {row step_vce where fast value 1.271 unit V netlist schematic}]
    set rows [sheet::results $::smallConfig [sheet::read_table $run] $values]
    expect_equal [lindex $rows 0] {{Highest VCE over the steps} {at most 1.5 V} {} 1.556 1.271 {} {-0.056 V} missed} "first row"
    expect_equal [lindex $rows 1 end] "not measured (stretch)" "stretch row"
}

case datasheet.results_inconsistent {
    set run [scratch run_inconsistent]
    write_file [file join $run spec table.md] [small_table "met on the schematic"]
    expect_error {sheet::results $::smallConfig [sheet::read_table $run] {}} "*step_vce is \"met\"*0 figures*"
    write_file [file join $run spec table.md] [small_table "passed somehow"]
    expect_error {sheet::read_table $run} "*unknown status*"
}

case datasheet.figures_garbled {
    set folder [scratch bench]
    write_file [file join $folder run.log] "Doing analysis at TEMP = 27.000000\npower_mw = 65.2\n"
    write_file [file join $folder post.log] "f_code0_mhz = 2770.8\n"
    set figures [sheet::read_figures $folder]
    expect_equal [lsort [dict keys $figures]] {f_code0_mhz power_mw} names
    write_file [file join $folder post.log] "f_code0_mhz = nan\n"
    expect_error {sheet::read_figures $folder} "*f_code0_mhz is not a number*"
}

set truncatedReport "\{\"version\": \"1.6c\", \"verdict\": "
set shortReport "\{\"version\": \"1.6c\", \"verdict\": \"FAIL\"\}"

case datasheet.report_garbled {
    set run [scratch run_report]
    write_file [file join $run report.json] $::truncatedReport
    expect_error {sheet::read_report $run} "*not JSON*"
    write_file [file join $run report.json] $::shortReport
    expect_error {sheet::read_report $run} "*has no inputs*"
}

# MODEL RECORDS
set modelCase [file join $::root tests cases synthetic_model]

case datasheet.model_known {
    set model [sheet::read_model $::modelCase]
    expect_equal [lsort -integer [dict keys [dict get $model curves]]] {0 1 2 3 4 5 6 7} codes
    expect_equal [llength [dict get $model compare]] 18 "comparison points"
    set ranges [sheet::model_ranges {0 {1.2 2750.0 1.8 2600.0 2.4 2400.0}}]
    expect_equal [lrange [dict get $ranges 0] 0 1] {2400.0 2750.0} "fmin and fmax"
    expect_close [lindex [dict get $ranges 0] 2] [expr {2750.0 / 2400.0}] 1e-9 ratio
}

case datasheet.model_garbled {
    set folder [scratch model]
    file mkdir $folder
    file copy -force [file join $::modelCase compare.csv] [file join $folder compare.csv]
    write_file [file join $folder curves.csv] "code,vf_v,f_mhz\n0,1.2,2750\n0,2.4,2400\n"
    expect_error {sheet::read_model $folder} "*holds codes 0, expected 0 to 7*"
    write_file [file join $folder curves.csv] "code,vf_v,f_mhz\n0,1.2,fast\n"
    expect_error {sheet::read_model $folder} "*f_mhz is not a number*"
    file copy -force [file join $::modelCase curves.csv] [file join $folder curves.csv]
    file delete [file join $folder compare.csv]
    expect_error {sheet::read_model $folder} "*cannot read*compare.csv*"
}

# NOISE ESTIMATE
case datasheet.noise {
    set run [scratch run_noise]
    file mkdir [file join $run spec]
    expect_equal [sheet::read_noise $run] {} "absent bench"
    set folder [file join $run spec noise typ]
    write_file [file join $folder run.log] "noise.pn_1mhz_dbc = -104.5\ncontributor1_pct = 41.0\ncontributor1 = xdut.xcore.Q1 collector shot\ncontributor2_pct = 22.5\ncontributor3_pct = 9.5\n"
    set noise [sheet::read_noise $run]
    expect_close [dict get $noise pn_1mhz_dbc] -104.5 1e-9 "phase noise"
    expect_equal [lindex [dict get $noise contributors] 0] {41.0 {xdut.xcore.Q1 collector shot}} "first contributor"
    expect_equal [lindex [dict get $noise contributors] 2 0] 9.5 "third share"
    write_file [file join $folder run.log] "contributor1_pct = 41.0\n"
    expect_error {sheet::read_noise $run} "*printed no pn_1mhz_dbc*"
}
