package require Tcl 8.6
package require csv
package require sha256
package require json

namespace eval sheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corners {typ slow fast slow_hot}
    variable cornerTitles {typ Typical slow Slow fast Fast slow_hot {Slow hot}}
}
source [file join $sheet::root tools fmeter.tcl]
source [file join $sheet::root tools trim.tcl]

proc sheet::Fail {message} {
    throw {SHEET} "datasheet: $message"
}

proc sheet::ReadText {file} {
    if {![file isfile $file] || [catch {open $file r} channel]} {
        Fail "cannot read $file"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc sheet::IsNumber {text} {
    # string is double accepts Inf and NaN, both of which hold an n
    return [expr {[string is double -strict $text] && ![string match -nocase *n* $text]}]
}

# CSV FILES

# Rows of a CSV file as dicts keyed by the header. Lines starting with # are skipped, and
# every column named in numeric must hold a number.
proc sheet::read_csv {file header numeric} {
    set rows {}
    set seen {}
    set number 0
    foreach line [split [ReadText $file] \n] {
        incr number
        set line [string trimright $line \r]
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        set fields [csv::split $line]
        if {$seen eq ""} {
            if {$fields ne $header} {
                Fail "$file: header is \"$line\", expected \"[join $header ,]\""
            }
            set seen $fields
            continue
        }
        if {[llength $fields] != [llength $header]} {
            Fail "$file:$number: [llength $fields] fields, expected [llength $header]"
        }
        set row [dict create]
        foreach name $header value $fields {
            if {$name in $numeric && ![IsNumber $value]} {
                Fail "$file:$number: $name is not a number: \"$value\""
            }
            dict set row $name $value
        }
        lappend rows $row
    }
    if {$seen eq ""} {
        Fail "$file: no header"
    }
    return $rows
}

proc sheet::read_values {run} {
    set rows [read_csv [file join $run spec values.csv] {row where value unit netlist} value]
    if {![llength $rows]} {
        Fail "[file join $run spec values.csv] holds no figure"
    }
    return $rows
}

# SPECIFICATION ROWS

# Tables of the sign-off files by kind ([[spec]], [[corner]], [[cell]]), each in its order.
# Only flat keys are read, which is all that the datasheet needs.
proc sheet::read_config {files} {
    set tables [dict create spec {} corner {} cell {}]
    foreach file $files {
        set kind {}
        foreach line [concat [split [ReadText $file] \n] {[end]}] {
            set line [string trim $line]
            if {[string match {\[*} $line]} {
                if {$kind ne ""} {
                    dict lappend tables $kind $current
                }
                set kind {}
                if {[regexp {^\[\[(\w+)\]\]$} $line -> table]} {
                    set kind $table
                    set current [dict create]
                }
                continue
            }
            if {$kind eq "" || ![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
                continue
            }
            if {![regexp {^"(.*)"$} $value -> value]} {
                regsub {\s+#.*$} $value {} value
            }
            dict set current $key $value
        }
    }
    return $tables
}

# Rows of the run's spec/table.md as a dict from the row's words to its limit and status
proc sheet::read_table {run} {
    set file [file join $run spec table.md]
    set table [dict create]
    foreach line [split [ReadText $file] \n] {
        if {![string match |* $line] || [string match {| Row |*} $line] || [string match {|---*} $line]} {
            continue
        }
        set cells {}
        foreach cell [lrange [split $line |] 1 end-1] {
            lappend cells [string trim $cell]
        }
        if {[llength $cells] != 8} {
            Fail "$file: row \"[string range $line 0 40]\" has [llength $cells] columns, expected 8"
        }
        lassign $cells about limit
        set status [lindex $cells 7]
        if {![regexp {^(met|missed|not measured)(?: on the [a-z ]+?)?( \(stretch\))?$} $status -> verdict stretch]} {
            Fail "$file: unknown status \"$status\" of row \"$about\""
        }
        set bounds [dict create]
        foreach {word key} {{at least} min {at most} max} {
            if {[regexp "$word (\[^ ,\]+)" $limit -> bound]} {
                if {![IsNumber $bound]} {
                    Fail "$file: limit \"$limit\" of row \"$about\" is not a number"
                }
                dict set bounds $key $bound
            }
        }
        if {![dict size $bounds]} {
            Fail "$file: no limit in \"$limit\" of row \"$about\""
        }
        dict set table $about [dict create limit $limit bounds $bounds status $verdict stretch [expr {$stretch ne ""}]]
    }
    if {![dict size $table]} {
        Fail "$file holds no row"
    }
    return $table
}

# MARGINS

# Distance of a figure inside its limits, in the figure's unit; negative outside
proc sheet::margin {value bounds} {
    set distances {}
    if {[dict exists $bounds min]} {
        lappend distances [expr {$value - [dict get $bounds min]}]
    }
    if {[dict exists $bounds max]} {
        lappend distances [expr {[dict get $bounds max] - $value}]
    }
    if {![llength $distances]} {
        Fail "no limit to measure a margin against"
    }
    return [tcl::mathfunc::min {*}$distances]
}

# The entry of a flat list of names and values with the least margin; returns {value name margin}.
# The first of equal margins wins.
proc sheet::worst_entry {named bounds} {
    if {![llength $named] || [llength $named] % 2} {
        Fail "worst_entry needs a list of names and values"
    }
    set best {}
    foreach {name value} $named {
        if {![IsNumber $value]} {
            Fail "value of $name is not a number: \"$value\""
        }
        set distance [margin $value $bounds]
        if {$best eq "" || $distance < [lindex $best 2]} {
            set best [list $value $name $distance]
        }
    }
    return $best
}

# The corner of a values.csv place: "slow_hot vdd=3.0" and "typ sample 3" name slow_hot and typ
proc sheet::corner_of {where} {
    return [lindex [split $where] 0]
}

# FIGURES THE BENCHES PRINTED

# "name = value" lines of the given logs in a run folder, merged; a missing log is skipped and a
# figure whose value is not a number fails.
proc sheet::read_figures {folder {logs {run.log post.log command.log}}} {
    set figures [dict create]
    foreach log $logs {
        set file [file join $folder $log]
        if {![file isfile $file]} {
            continue
        }
        foreach line [split [ReadText $file] \n] {
            if {[regexp {^([A-Za-z_][A-Za-z0-9_.]*) = (\S+)$} $line -> name value]} {
                if {![IsNumber $value]} {
                    Fail "$file: figure $name is not a number: \"$value\""
                }
                dict set figures $name $value
            }
        }
    }
    return $figures
}

proc sheet::bench_figures {run bench corner} {
    return [read_figures [file join $run spec $bench $corner]]
}

# Per-point tuning gains, MHz/V, between neighbouring VF points; returns VF at the middle of each
# pair and its gain
proc sheet::point_gains {vfs frequencies} {
    if {[llength $vfs] != [llength $frequencies] || [llength $vfs] < 2} {
        Fail "point_gains needs two or more VF points, each with a frequency"
    }
    set result {}
    foreach v0 [lrange $vfs 0 end-1] v1 [lrange $vfs 1 end] f0 [lrange $frequencies 0 end-1] f1 [lrange $frequencies 1 end] {
        if {$v1 <= $v0} {
            Fail "VF points must rise, $v1 V follows $v0 V"
        }
        lappend result [expr {0.5 * ($v0 + $v1)}] [expr {($f1 - $f0) / ($v1 - $v0) / 1e6}]
    }
    return $result
}

# Gains of one gain-bench folder from its raw files, measured as the bench measures them. The mean
# must agree with the mean that the bench printed, so a raw file of another run is caught.
proc sheet::gain_curve {folder} {
    set vfs {1.32 1.512 1.704 1.896 2.088 2.28}
    set frequencies {}
    foreach vf $vfs {
        set result [fmeter::measure [file join $folder gain_vf$vf.raw] v(xdut.tankp) v(xdut.tankn) 45e-9 55e-9]
        lappend frequencies [dict get $result f_hz]
    }
    set gains [point_gains $vfs $frequencies]
    set printed [read_figures $folder post.log]
    if {![dict exists $printed gain_mean_mhz_per_v]} {
        Fail "$folder: the gain bench printed no gain_mean_mhz_per_v"
    }
    set sum 0.0
    foreach {vf gain} $gains {
        set sum [expr {$sum + $gain}]
    }
    set mean [expr {$sum / ([llength $gains] / 2)}]
    set expected [dict get $printed gain_mean_mhz_per_v]
    if {abs($mean - $expected) > 1e-6 * abs($expected)} {
        Fail "$folder: mean gain of the raw files is $mean MHz/V, the bench printed $expected"
    }
    return $gains
}

# START-UP ENVELOPE

# Envelope of the differential tank voltage, as {time from enable, amplitude} pairs
proc sheet::startup_envelope {times values enable} {
    set result {}
    foreach {t amplitude} [fmeter::envelope $times $values] {
        lappend result [expr {$t - $enable}] $amplitude
    }
    if {[llength $result] < 20} {
        Fail "start-up run holds only [expr {[llength $result] / 2}] cycles"
    }
    return $result
}

# Enable time of the start-up deck, its parameter ten. The fixture sets a default that the
# bench's own .param overrides further down, so the last definition is taken, as ngspice does.
proc sheet::enable_time {deck} {
    set found [regexp -all -inline -line {^\.param .*\mten=(\S+)} [ReadText $deck]]
    if {![llength $found]} {
        Fail "$deck: no ten parameter"
    }
    return [fmeter::Number ten [lindex $found end]]
}

# MODEL RECORDS

proc sheet::read_model {folder} {
    set curves [read_csv [file join $folder curves.csv] {code vf_v f_mhz} {code vf_v f_mhz}]
    set compare [read_csv [file join $folder compare.csv] {code vf_v f_model_mhz f_transistor_mhz error_pct} \
        {code vf_v f_model_mhz f_transistor_mhz error_pct}]
    set codes [dict create]
    foreach row $curves {
        dict lappend codes [expr {int([dict get $row code])}] [dict get $row vf_v] [dict get $row f_mhz]
    }
    if {[lsort -integer [dict keys $codes]] ne {0 1 2 3 4 5 6 7}} {
        Fail "[file join $folder curves.csv] holds codes [lsort -integer [dict keys $codes]], expected 0 to 7"
    }
    dict for {code points} $codes {
        if {[llength $points] < 4} {
            Fail "[file join $folder curves.csv] has fewer than two points of code $code"
        }
    }
    if {![llength $compare]} {
        Fail "[file join $folder compare.csv] holds no point"
    }
    return [dict create curves $codes compare $compare]
}

# Least and greatest frequency of each code's curve and their ratio
proc sheet::model_ranges {curves} {
    set result {}
    foreach code [lsort -integer [dict keys $curves]] {
        set frequencies {}
        foreach {vf f} [dict get $curves $code] {
            lappend frequencies $f
        }
        set fmin [tcl::mathfunc::min {*}$frequencies]
        set fmax [tcl::mathfunc::max {*}$frequencies]
        if {$fmin <= 0} {
            Fail "model curve of code $code reaches $fmin MHz"
        }
        lappend result $code [list $fmin $fmax [expr {$fmax / $fmin}]]
    }
    return $result
}

# NOISE ESTIMATE

# The noise bench's estimate, or an empty dict when its folder is absent. A folder without the
# estimate fails.
proc sheet::read_noise {run} {
    set folder [file join $run spec noise typ]
    if {![file isdirectory $folder]} {
        return {}
    }
    set figures [dict create]
    dict for {name value} [read_figures $folder {run.log post.log}] {
        regsub {^noise\.} $name {} name
        dict set figures $name $value
    }
    if {![dict exists $figures pn_1mhz_dbc]} {
        Fail "$folder: the noise bench printed no pn_1mhz_dbc"
    }
    set result [dict create pn_1mhz_dbc [dict get $figures pn_1mhz_dbc] contributors {}]
    set names [dict create]
    foreach log {run.log post.log} {
        set file [file join $folder $log]
        if {![file isfile $file]} {
            continue
        }
        foreach line [split [ReadText $file] \n] {
            if {[regexp {^(?:noise\.)?contributor\s*([123])(?:_[a-z]+)?\s*[=:]\s*(.*?\S)(?:\s+[-+0-9.eE]+%)?\s*$} $line -> index text]
                    && ![IsNumber $text] && ![dict exists $names $index]} {
                dict set names $index $text
            }
        }
    }
    set contributors {}
    foreach index {1 2 3} {
        if {![dict exists $figures contributor${index}_pct]} {
            Fail "$folder: the noise bench printed no contributor${index}_pct"
        }
        set name {}
        if {[dict exists $names $index]} {
            set name [dict get $names $index]
        }
        lappend contributors [list [dict get $figures contributor${index}_pct] $name]
    }
    dict set result contributors $contributors
    return $result
}

# THE RUN'S COMMIT

# Commits of HEAD's history whose tracked files equal the inputs that report.json hashed,
# newest first. The run records no commit of its own.
proc sheet::matching_commits {report {depth 200}} {
    variable root
    set inputs [dict create]
    dict for {path hash} [dict get $report inputs] {
        if {![catch {exec git -C $root ls-files --error-unmatch $path 2>/dev/null}]} {
            dict set inputs $path $hash
        }
    }
    if {![dict size $inputs]} {
        Fail "report.json lists no tracked input to tell its commit by"
    }
    set hashes [dict create]
    set matches {}
    foreach commit [exec git -C $root rev-list -n $depth HEAD] {
        set blobs [dict create]
        foreach line [split [exec git -C $root ls-tree -r $commit -- {*}[dict keys $inputs]] \n] {
            if {[regexp {^\S+ blob (\S+)\t(.*)$} $line -> blob path]} {
                dict set blobs $path $blob
            }
        }
        set same 1
        dict for {path hash} $inputs {
            if {![dict exists $blobs $path]} {
                set same 0
                break
            }
            set blob [dict get $blobs $path]
            if {![dict exists $hashes $blob]} {
                set channel [open [list | git -C $root cat-file blob $blob] rb]
                dict set hashes $blob [sha2::sha256 -hex -- [read $channel]]
                close $channel
            }
            if {[dict get $hashes $blob] ne $hash} {
                set same 0
                break
            }
        }
        if {$same} {
            lappend matches [string range $commit 0 6]
        }
    }
    return $matches
}

proc sheet::read_report {run} {
    set file [file join $run report.json]
    if {[catch {json::json2dict [ReadText $file]} report]} {
        Fail "$file is not JSON ($report)"
    }
    foreach key {version verdict inputs checks} {
        if {![dict exists $report $key]} {
            Fail "$file has no $key"
        }
    }
    if {![dict exists $report checks spec items]} {
        Fail "$file has no spec check"
    }
    return $report
}

# The run's words for each row of its spec check that gave no figure, stretch rows included
proc sheet::unmeasured_reasons {report} {
    set reasons [dict create]
    foreach item [dict get $report checks spec items] {
        if {[dict get $item status] eq "error" || [string match "there is no*" [dict get $item text]]} {
            dict set reasons [dict get $item name] [dict get $item text]
        }
    }
    foreach note [dict get $report checks spec notes] {
        if {[regexp {^stretch row (\w+), not measured: (.*)$} $note -> name text]} {
            dict set reasons $name $text
        }
    }
    return $reasons
}

# PORTS

# The README's port table, checked against the pins of the top level
proc sheet::read_ports {readme top} {
    set text [ReadText $readme]
    if {![regexp {\n## Ports\n+((?:\|[^\n]*\n)+)} $text -> table]} {
        Fail "$readme has no port table"
    }
    set rows [lrange [split [string trim $table] \n] 2 end]
    set named {}
    foreach row $rows {
        foreach port [split [string trim [lindex [split $row |] 1]] ,] {
            lappend named [string trim $port]
        }
    }
    if {![regexp -line {^\.subckt boxwood_vco (.*)$} [ReadText $top] -> pins]} {
        Fail "$top has no .subckt boxwood_vco line"
    }
    if {[lsort $named] ne [lsort $pins]} {
        Fail "the port table of $readme names [lsort $named], $top has [lsort $pins]"
    }
    return $rows
}

# NETLISTS OF THE RUN

# Cells of the first cells.spice that the run wrote, each marked extracted or schematic
proc sheet::run_netlists {run} {
    set files [lsort [glob -nocomplain -directory [file join $run spec] */*/cells.spice]]
    if {![llength $files]} {
        Fail "$run has no cells.spice under spec/"
    }
    set result [dict create]
    foreach line [split [ReadText [lindex $files 0]] \n] {
        # signoff's line comes first; a netlist's own title line below it names the cell again
        if {[regexp {^\* (\w+)(, extracted by .*)?$} $line -> cell extracted] && ![dict exists $result $cell]} {
            dict set result $cell [expr {$extracted eq "" ? "schematic" : "extracted"}]
        }
    }
    if {![dict size $result]} {
        Fail "[lindex $files 0] names no cell"
    }
    return $result
}

# FORMAT

proc sheet::fmt {value} {
    set magnitude [expr {abs($value)}]
    if {$magnitude >= 100} {
        return [format %.1f $value]
    } elseif {$magnitude >= 10} {
        return [format %.2f $value]
    } elseif {$magnitude >= 1} {
        return [format %.3f $value]
    }
    return [format %.3g $value]
}

proc sheet::table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    return [join $lines \n]
}

# A values.csv place less its corner, in words: "vdd=3.0" reads 3.0 V
proc sheet::place_words {where} {
    set rest [lrange [split $where] 1 end]
    regsub -all {vdd=(\S+)} $rest {\1 V} rest
    return $rest
}

# RESULTS TABLE

proc sheet::results {config table values} {
    variable corners
    set rows {}
    foreach spec [dict get $config spec] {
        set name [dict get $spec name]
        set about [dict get $spec about]
        if {![dict exists $table $about]} {
            Fail "row $name (\"$about\") is not in the run's table"
        }
        set entry [dict get $table $about]
        set bounds [dict get $entry bounds]
        set unit [expr {[dict exists $spec unit] ? [dict get $spec unit] : ""}]
        set all {}
        set cells {}
        foreach corner $corners {
            set named {}
            foreach row $values {
                if {[dict get $row row] eq $name && [corner_of [dict get $row where]] eq $corner} {
                    lappend named [dict get $row where] [dict get $row value]
                }
            }
            lappend all {*}$named
            if {![llength $named]} {
                lappend cells ""
                continue
            }
            lassign [worst_entry $named $bounds] value where
            set cell [fmt $value]
            if {[llength $named] > 2} {
                append cell " ([place_words $where])"
            }
            lappend cells $cell
        }
        set status [dict get $entry status]
        if {($status eq "not measured") != ([llength $all] == 0)} {
            Fail "row $name is \"$status\" in the run's table with [expr {[llength $all] / 2}] figures in values.csv"
        }
        set margin ""
        if {[llength $all]} {
            set margin [string trim "[fmt [lindex [worst_entry $all $bounds] 2]] $unit"]
        }
        if {[dict get $entry stretch]} {
            append status " (stretch)"
        }
        set limit [dict get $entry limit]
        if {$unit ne ""} {
            append limit " $unit"
        }
        lappend rows [list $about $limit {*}$cells $margin $status]
    }
    return $rows
}

# DOCUMENT

proc sheet::Cell {figures name} {
    if {[dict exists $figures $name]} {
        return [fmt [dict get $figures $name]]
    }
    return ""
}

# Manifest of tools/plots.tcl: one line a plot, its name, then its PNG or "none" and the reason
proc sheet::read_plots {file} {
    set plots [dict create]
    foreach line [split [ReadText $file] \n] {
        if {$line eq ""} {
            continue
        }
        if {![regexp {^(\w+)\t(\S+)\t(.*)$} $line -> name png text]} {
            Fail "$file: garbled line \"$line\""
        }
        dict set plots $name [list $png $text]
    }
    foreach name {tuning gain startup coverage layout} {
        if {![dict exists $plots $name]} {
            Fail "$file has no $name plot"
        }
    }
    return $plots
}

proc sheet::Plot {plots name caption} {
    lassign [dict get $plots $name] png text
    if {$png eq "none"} {
        return "The plot of $caption was not drawn: $text."
    }
    return "!\[$caption\]([file tail $png])"
}

proc sheet::main {arguments} {
    variable root
    variable corners
    variable cornerTitles
    set options [dict create --run {} --model {} --plots {} --commit {} --command {make datasheet} --out {}]
    foreach {option value} $arguments {
        if {![dict exists $options $option]} {
            Fail "unknown option \"$option\""
        }
        dict set options $option $value
    }
    dict with options {}
    foreach {option value} [list --run ${--run} --plots ${--plots} --out ${--out}] {
        if {$value eq ""} {
            Fail "$option is required"
        }
    }
    set run ${--run}

    # INPUTS
    set values [read_values $run]
    set table [read_table $run]
    set report [read_report $run]
    set version [dict get $report version]
    set verdict [dict get $report verdict]
    set config [read_config [list [file join $root signoff boxwood.limits.toml] [file join $root signoff boxwood.toml]]]
    set results [results $config $table $values]
    set netlists [run_netlists $run]
    set ports [read_ports [file join $root README.md] [file join $root spice boxwood_vco.spice]]
    set plots [read_plots ${--plots}]
    set noise [read_noise $run]
    set model {}
    if {${--model} ne "" && [file isdirectory ${--model}]} {
        set model [read_model ${--model}]
    }
    set matches [matching_commits $report]
    if {${--commit} ne ""} {
        set commit [string range [exec git -C $root rev-parse --verify ${--commit}^{commit}] 0 6]
        if {$commit ni $matches} {
            Fail "the run's inputs do not match commit ${--commit}"
        }
        set source "commit $commit, as given to the generator; its tracked inputs match the hashes in the run's report.json"
    } elseif {[llength $matches] == 1} {
        set source "commit [lindex $matches 0], the only one whose tracked inputs match the hashes in the run's report.json"
    } elseif {[llength $matches]} {
        set source "a work tree whose tracked inputs, by the hashes in the run's report.json, are those of commits [lindex $matches end] to [lindex $matches 0]"
    } else {
        set source "a work tree whose inputs, by the hashes in the run's report.json, match no commit of this branch"
    }
    set trimOutput [exec [info nameofexecutable] [file join $root tools trim.tcl] 2.46e9 4]
    set trimParams [trim::read_params [file join $root tools trim.params]]
    set head [string range [exec git -C $root rev-parse HEAD] 0 6]
    if {[exec git -C $root status --porcelain -- tools/trim.params tools/trim.tcl] ne ""} {
        append head " with local changes to the trim procedure"
    }

    set extracted {}
    set schematic {}
    dict for {cell kind} $netlists {
        lappend [expr {$kind eq "extracted" ? "extracted" : "schematic"}] $cell
    }
    set parasitics {}
    foreach cell [dict get $config cell] {
        if {[dict get $cell name] in $extracted && [dict exists $cell parasitics]} {
            set parasitics [dict get $cell parasitics]
        }
    }

    set out {}
    lappend out "Generated by `${--command}` (tools/datasheet.tcl and tools/plots.tcl) from the run named at the end; edit the generators, not this file."
    lappend out "" "# boxwood-tune datasheet" ""

    # DESCRIPTION
    lappend out "boxwood-tune is a 2.5 GHz LC oscillator IP on IHP SG13G2 for the clock PLL of an optical-link transceiver. It runs from a single 3.0 to 3.6 V supply over -40 to 85 C. A cross-coupled negative-impedance converter (NIC) cancels the loss of a 3 nH lumped tank inductor with a Q of 10. The varactor is a variable-impedance converter (VIC) that emulates a differential capacitance a*C1, where a is set linearly by the control voltage VF through a translinear control. Rising VF lowers the frequency. A 3-bit MIM bank (TRIM2 to TRIM0) moves the band in eight steps, and code 0 is the highest band."
    lappend out ""
    lappend out "Two PMOS shunts across the tank hold the swing near 0.4 V peak, so the NIC currents and the VIC's drive stay constant over the tuning range. One shunt follows VF open loop and the other is driven by an amplitude loop. VF reaches tune_ctrl and the feed-forward through one internal pole near 80 MHz. An emitter-follower and CML buffer drives OUTP and OUTN across an on-chip 100 ohm load."
    lappend out "" "## Ports" ""
    lappend out "| Port | Direction | Range | Function |" "|---|---|---|---|" {*}$ports

    # OPERATING RANGE
    lappend out "" "## Operating range" ""
    lappend out [table {Parameter Range} {
        {{Process} {tt, ss and ff with the matching passive and HBT corners}}
        {{Temperature} {-40 to 85 C}}
        {{Supply VCC} {3.0 to 3.6 V; VCC rises from 0 in 30 ns or more; faster ramps overstress the HBTs}}
        {{Control VF} {1.2 to 2.4 V, mid-scale 1.8 V}}
        {{Bias IBIAS} {50 uA into the pin}}
    }]
    lappend out "" "The results below are taken at four sign-off corners." ""
    set rows {}
    foreach corner [dict get $config corner] {
        set devices "nominal"
        if {[dict exists $corner res]} {
            set devices "[dict get $corner res] resistors, [dict get $corner cap] capacitors, [dict get $corner hbt] HBTs"
        }
        lappend rows [list [dict get $cornerTitles [dict get $corner name]] [dict get $corner process] \
            "[dict get $corner temp] C" "[dict get $corner vdd] V" $devices]
    }
    lappend out [table {Corner Process Temperature Supply {Passives and HBTs}} $rows]

    # RESULTS
    lappend out "" "## Results" ""
    set words "The rows were simulated with the drawn [join $extracted {, }] extracted from its layout"
    if {$parasitics eq "c"} {
        append words " (wiring capacitance only)"
    }
    append words " and the other blocks ([join $schematic {, }]) as schematics. The run's own table says \"on the schematic\" for every row, although the cells.spice of its runs holds the extracted [join $extracted {, }]."
    lappend out $words
    lappend out ""
    lappend out "A corner with several figures shows the worst of them, and the margin is the distance of the worst figure inside its limit (negative outside). A row with no figure was not measured by this run. The status is the run's own."
    lappend out ""
    lappend out [table {Row Limit Typical Slow Fast {Slow hot} Margin Status} $results]
    set reasons [unmeasured_reasons $report]
    set lines {}
    foreach spec [dict get $config spec] {
        set name [dict get $spec name]
        if {[dict exists $reasons $name]} {
            set text [lindex [split [dict get $reasons $name] ";"] 0]
            regsub {^\d+ of \d+ runs gave no value: } $text {} text
            lappend lines "- [dict get $spec about]: [string trimright $text .]."
        }
    }
    if {[llength $lines]} {
        lappend out "" "A row takes no figure unless every one of its runs gave one. The run gives these reasons for the rows that have none (the first failed run of each):" "" {*}$lines
    }

    # TUNING RANGE
    lappend out "" "## Tuning range before trim" ""
    lappend out "The codes bench runs every code at mid-scale VF and the tuning bench runs codes 0 and 7 at four VF points. Their figures are given where the bench finished at that corner, in MHz. A blank cell is a bench that did not finish."
    lappend out ""
    set codeFigures [dict create]
    set tuneFigures [dict create]
    foreach corner $corners {
        dict set codeFigures $corner [bench_figures $run codes $corner]
        dict set tuneFigures $corner [bench_figures $run tuning $corner]
    }
    set rows {}
    foreach code {0 1 2 3 4 5 6 7} {
        set row [list $code]
        foreach corner $corners {
            lappend row [Cell [dict get $codeFigures $corner] f_code${code}_mhz]
        }
        lappend rows $row
    }
    lappend out [table [list Code {*}[lmap corner $corners {dict get $cornerTitles $corner}]] $rows]
    lappend out "" "Ends of the tuning range of the outer codes, fmax at VF = 1.2 V and fmin at VF = 2.4 V:" ""
    set rows {}
    foreach code {0 7} {
        foreach corner $corners {
            set figures [dict get $tuneFigures $corner]
            lappend rows [list $code [dict get $cornerTitles $corner] [Cell $figures f_c${code}_vf1.2_mhz] \
                [Cell $figures f_c${code}_vf2.4_mhz] [Cell $figures ratio_code$code]]
        }
    }
    lappend out [table {Code Corner {fmax (MHz)} {fmin (MHz)} fmax/fmin} $rows]
    lappend out ""
    if {$model eq ""} {
        lappend out "The model's curves were not available (MODEL_RECORDS = \"${--model}\" holds no records), so the range of every code at typical is not given here."
    } else {
        lappend out "The model gives the range of every code at typical, from its curves over VF (make model, records in ${--model}):" ""
        set rows {}
        foreach {code range} [model_ranges [dict get $model curves]] {
            lassign $range fmin fmax ratio
            lappend rows [list $code [fmt $fmax] [fmt $fmin] [format %.3f $ratio]]
        }
        lappend out [table {Code {fmax (MHz)} {fmin (MHz)} fmax/fmin} $rows]
        set errors [lmap point [dict get $model compare] {expr {abs([dict get $point error_pct])}}]
        set codes [lsort -integer -unique [lmap point [dict get $model compare] {expr {int([dict get $point code])}}]]
        lappend out "" "Against the transistors at [llength $errors] points of codes [join $codes {, }], the model is within [fmt [tcl::mathfunc::max {*}$errors]]%."
    }
    lappend out "" [Plot $plots tuning "frequency against VF at typical"]
    lappend out "" "The tuning gain is taken between neighbouring points of the gain bench (code 4, six VF points over the middle 80% of VF), from its raw files."
    set rows {}
    foreach corner $corners {
        set figures [bench_figures $run gain $corner]
        lappend rows [list [dict get $cornerTitles $corner] [Cell $figures gain_mean_mhz_per_v] [Cell $figures deviation_pct]]
    }
    lappend out "" [table {Corner {Mean gain (MHz/V)} {Deviation (%)}} $rows]
    lappend out "" [Plot $plots gain "tuning gain against VF"]

    # COVERAGE AFTER TRIM
    lappend out "" "## Coverage after trim" ""
    lappend out "At each process and supply, the trim bench measures code 4 at mid-scale VF and 27 C, takes the code that tools/trim.tcl chooses and simulates that code at both ends of VF at -40 and 85 C. The band is 2400 to 2600 MHz, so the highest fmin must not exceed 2400 MHz and the lowest fmax must reach 2600 MHz."
    lappend out ""
    set rows {}
    foreach corner $corners {
        foreach vdd {3.0 3.3 3.6} {
            set folder [file join $run spec trim ${corner}_vdd_$vdd]
            if {![file isdirectory $folder]} {
                continue
            }
            set figures [read_figures $folder command.log]
            lappend rows [list [dict get $cornerTitles $corner] "$vdd V" [Cell $figures f_measured_mhz] \
                [expr {[dict exists $figures code] ? [dict get $figures code] : ""}] \
                [Cell $figures fmin_worst_mhz] [Cell $figures fmax_worst_mhz]]
        }
    }
    if {![llength $rows]} {
        lappend out "The trim bench did not run."
    } else {
        lappend out [table {Corner Supply {Code 4 at 27 C (MHz)} {Chosen code} {Highest fmin (MHz)} {Lowest fmax (MHz)}} $rows]
    }
    set words "The trim bench does not simulate the ends of VF at 27 C, so the plot has no transistor range at 27 C."
    if {$model ne ""} {
        append words " It shows instead the model's range of the code chosen at typical and 3.3 V, from the model's curves at 27 C."
    }
    lappend out "" $words
    lappend out "" [Plot $plots coverage "the trim coverage over temperature"]

    # START-UP
    set startup [bench_figures $run startup slow]
    lappend out "" "## Start-up" ""
    if {[dict exists $startup t90_ns]} {
        lappend out "At slow, with code 0 and VF = 2.4 V, the envelope reaches 90% of its final swing [fmt [dict get $startup t90_ns]] ns after EN rises, from a 1 mV differential kick. The highest VCE of any HBT during start-up is [fmt [dict get $startup vce_max_v]] V, against the 1.5 V limit."
    } else {
        lappend out "The start-up bench gave no figure in this run."
    }
    lappend out "" [Plot $plots startup "the start-up envelope at slow"]

    # POWER
    lappend out "" "## Power" ""
    set rows {}
    foreach corner $corners {
        lappend rows [list [dict get $cornerTitles $corner] [Cell [dict get $codeFigures $corner] power_mw]]
    }
    lappend out "Supply power, bias current included, at code 4 and mid-scale VF, as printed by the codes bench:" ""
    lappend out [table {Corner {Power (mW)}} $rows]
    lappend out "" "The limit is 66 mW at typical. Note that the codes bench prints the power as soon as its code-4 transient ends, so a corner can show a power figure here although the bench did not finish there and the run's power row has none."

    # PHASE NOISE
    lappend out "" "## Phase noise (estimate)" ""
    if {$noise eq ""} {
        lappend out "The phase-noise estimate was not run: the run has no noise bench folder (spec/noise/typ)."
    } else {
        lappend out "The phase noise at 1 MHz offset is estimated at [fmt [dict get $noise pn_1mhz_dbc]] dBc/Hz at typical. It is an estimate from .noise of the linearised loop in Leeson's form, because ngspice has no periodic noise analysis. The three largest contributors are:" ""
        set rows {}
        set index 1
        foreach contributor [dict get $noise contributors] {
            lassign $contributor share name
            if {$name eq ""} {
                set name "not named by the bench"
            }
            lappend rows [list $index $name [fmt $share]]
            incr index
        }
        lappend out [table {Rank Contributor {Share (%)}} $rows]
    }

    # PUSHING
    lappend out "" "## Supply pushing" ""
    set rows {}
    foreach corner $corners {
        set figures [bench_figures $run pushing $corner]
        set supplies ""
        if {[dict exists $figures supply_a_v] && [dict exists $figures supply_b_v]} {
            set supplies "[dict get $figures supply_a_v] and [dict get $figures supply_b_v] V"
        }
        lappend rows [list [dict get $cornerTitles $corner] $supplies [Cell $figures mhz_per_v]]
    }
    lappend out "The pushing is the frequency change between two supplies 0.1 V apart, code 4, mid-scale VF. Its stretch limit is 60 MHz/V." ""
    lappend out [table {Corner Supplies {Pushing (MHz/V)}} $rows]

    # TRIM PROCEDURE
    lappend out "" "## Production trim" ""
    lappend out "Every part is trimmed once, at 27 C:"
    lappend out "" \
        "- Set TRIM2 to TRIM0 to code 4 and VF to 1.8 V, and measure the output frequency." \
        "- Run `make trim FMEAS=<Hz> CODE=4`. It infers the tank capacitance outside the bank from the measurement, predicts fmin and fmax of every code from tools/trim.params and prints the code whose range is centred nearest [format %.0f [expr {[dict get $trimParams f_target_hz] / 1e6}]] MHz." \
        "- Program the printed code. When that code does not reach both [format %.0f [expr {[dict get $trimParams f_band_low_hz] / 1e6}]] and [format %.0f [expr {[dict get $trimParams f_band_high_hz] / 1e6}]] MHz, the command exits with status 1 and the part is rejected."
    lappend out "" "For a part that measures 2.46 GHz:" ""
    lappend out "```" "\$ make trim FMEAS=2.46e9 CODE=4" $trimOutput "```"
    lappend out "" "The predicted range is for 27 C. The coverage over temperature is that of the trim bench above."

    # LAYOUT
    lappend out "" "## Layout" ""
    lappend out "The drawn vco_core holds the NIC and the VIC, with the splitter quads in common-centroid."
    lappend out "" [Plot $plots layout "the vco_core layout"]

    # SOURCE
    lappend out "" "## Source of the figures" ""
    set words "Every figure of the run comes from `signoff run signoff/boxwood.toml` (signoff $version, verdict $verdict) in ${--run}, made from $source. The run records no commit of its own."
    if {$model ne ""} {
        append words " The model's figures come from `make model`, records in ${--model}."
    }
    append words " The trim example was run by the generator with tools/trim.params at commit $head."
    lappend out $words

    set channel [open ${--out} w]
    puts $channel [join $out \n]
    close $channel
    return "wrote ${--out}"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    try {
        puts [sheet::main $::argv]
    } on error message {
        puts stderr [lindex [split $message \n] 0]
        exit 1
    }
}
