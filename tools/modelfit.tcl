package require Tcl 8.6

namespace eval modelfit {}

proc modelfit::Fail {message} {
    throw {MODELFIT DATA} "modelfit: $message"
}

# POLYNOMIALS

# Least-squares coefficients c0 .. cN of y = sum c_k x^k, by the normal equations. The
# orders used here are at most 3 on x within about +-1, so the equations stay well conditioned.
proc modelfit::polyfit {xs ys order} {
    if {![string is integer -strict $order] || $order < 0} {
        Fail "order must be a whole number, not \"$order\""
    }
    if {[llength $xs] != [llength $ys]} {
        Fail "[llength $xs] abscissae for [llength $ys] values"
    }
    if {[llength $xs] < $order + 1} {
        Fail "[llength $xs] points cannot fix a polynomial of order $order"
    }
    foreach value [concat $xs $ys] {
        if {![string is double -strict $value]} {
            Fail "\"$value\" is not a number"
        }
    }
    set size [expr {$order + 1}]
    for {set row 0} {$row < $size} {incr row} {
        for {set column 0} {$column <= $size} {incr column} {
            set matrix($row,$column) 0.0
        }
    }
    foreach x $xs y $ys {
        for {set row 0} {$row < $size} {incr row} {
            for {set column 0} {$column < $size} {incr column} {
                set matrix($row,$column) [expr {$matrix($row,$column) + pow($x, $row + $column)}]
            }
            set matrix($row,$size) [expr {$matrix($row,$size) + $y * pow($x, $row)}]
        }
    }

    # Gaussian elimination with partial pivoting
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set best $pivot
        for {set row [expr {$pivot + 1}]} {$row < $size} {incr row} {
            if {abs($matrix($row,$pivot)) > abs($matrix($best,$pivot))} {
                set best $row
            }
        }
        if {abs($matrix($best,$pivot)) < 1e-300} {
            Fail "the points cannot fix a polynomial of order $order (repeated abscissae)"
        }
        for {set column 0} {$column <= $size} {incr column} {
            set swap $matrix($pivot,$column)
            set matrix($pivot,$column) $matrix($best,$column)
            set matrix($best,$column) $swap
        }
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $pivot} {
                continue
            }
            set factor [expr {$matrix($row,$pivot) / $matrix($pivot,$pivot)}]
            for {set column $pivot} {$column <= $size} {incr column} {
                set matrix($row,$column) [expr {$matrix($row,$column) - $factor * $matrix($pivot,$column)}]
            }
        }
    }
    set coefficients {}
    for {set row 0} {$row < $size} {incr row} {
        lappend coefficients [expr {$matrix($row,$size) / $matrix($row,$row)}]
    }
    return $coefficients
}

proc modelfit::polyval {coefficients x} {
    set value 0.0
    foreach coefficient [lreverse $coefficients] {
        set value [expr {$value * $x + $coefficient}]
    }
    return $value
}

# Largest |fit - value| over the points
proc modelfit::residual {coefficients xs ys} {
    set worst 0.0
    foreach x $xs y $ys {
        set worst [expr {max($worst, abs([polyval $coefficients $x] - $y))}]
    }
    return $worst
}

# RUN LOGS

# Rows "TAG v1 v2 ..." of an ngspice log, each with count numbers, as a list of lists.
# A row with a missing or non-numeric field fails, and so does a log with no row.
proc modelfit::rows {file tag count} {
    if {![file isfile $file]} {
        Fail "$file: no such log"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    set result {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne $tag} {
            continue
        }
        set values [lrange $words 1 end]
        if {[llength $values] != $count} {
            Fail "$file: \"$tag\" row with [llength $values] of $count values: [string range $line 0 80]"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                Fail "$file: \"$tag\" row holds \"$value\", not a number"
            }
        }
        lappend result $values
    }
    if {[llength $result] == 0} {
        Fail "$file: no \"$tag\" row"
    }
    return $result
}

# Figures "name = value" of a log, as a dict; each name in names must be there.
proc modelfit::figures {file names} {
    if {![file isfile $file]} {
        Fail "$file: no such log"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                Fail "$file: $name is \"$value\", not a number"
            }
            dict set result $name $value
        }
    }
    foreach name $names {
        if {![dict exists $result $name]} {
            Fail "$file: no figure $name"
        }
    }
    return $result
}

# FUNDAMENTAL ADMITTANCE

# Admittance {G B} from the sine and cosine integrals of voltage and current over whole
# cycles, Y = (Ic - j Is) / (Vc - j Vs).
proc modelfit::admittance {vs vc is ic} {
    set norm [expr {$vc * $vc + $vs * $vs}]
    if {$norm == 0} {
        Fail "no drive voltage in the window"
    }
    set g [expr {($ic * $vc + $is * $vs) / $norm}]
    set b [expr {($ic * $vs - $is * $vc) / $norm}]
    return [list $g $b]
}

# TANH KNEE

# Describing function of i = g vsat tanh(v / vsat) at amplitude A, against its slope g.
proc modelfit::tanh_ratio {amplitude vsat} {
    set steps 400
    set pi [expr {acos(-1)}]
    set sum 0.0
    for {set k 0} {$k < $steps} {incr k} {
        set angle [expr {2 * $pi * ($k + 0.5) / $steps}]
        set sum [expr {$sum + $vsat * tanh($amplitude * cos($angle) / $vsat) * cos($angle)}]
    }
    return [expr {2.0 * $sum / $steps / $amplitude}]
}

# Knee voltage at which the describing function at amplitude A is ratio times the slope
proc modelfit::tanh_knee {amplitude ratio} {
    if {$amplitude <= 0} {
        Fail "amplitude must be positive, not $amplitude"
    }
    if {$ratio <= 0.3 || $ratio >= 1} {
        Fail "large-signal to small-signal conductance ratio [format %.3f $ratio] is outside 0.3 to 1"
    }
    set low [expr {0.05 * $amplitude}]
    set high [expr {1000.0 * $amplitude}]
    for {set k 0} {$k < 100} {incr k} {
        set middle [expr {sqrt($low * $high)}]
        if {[tanh_ratio $amplitude $middle] < $ratio} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

# SATURATING KNEE OF THE LOOP SHUNT

# Fits dc = c_on g / (g + g_knee) through the points {g dc} with g above a floor, as the
# line 1/dc = 1/c_on + (g_knee/c_on) / g. Returns {c_on g_knee}.
proc modelfit::knee_fit {points floor} {
    set xs {}
    set ys {}
    foreach point $points {
        lassign $point g dc
        if {$g > $floor && $dc > 0} {
            lappend xs [expr {1.0 / $g}]
            lappend ys [expr {1.0 / $dc}]
        }
    }
    if {[llength $xs] < 2} {
        Fail "fewer than two shunt points above [format %.3g $floor] S"
    }
    lassign [polyfit $xs $ys 1] intercept slope
    if {$intercept <= 0 || $slope <= 0} {
        Fail "shunt capacitance does not saturate with its conductance"
    }
    return [list [expr {1.0 / $intercept}] [expr {$slope / $intercept}]]
}

# MODEL CARD

proc modelfit::card {name parameters comment} {
    set lines {}
    foreach line [split $comment \n] {
        lappend lines "* $line"
    }
    lappend lines ".model $name boxwood_vco"
    dict for {key value} $parameters {
        if {![string is double -strict $value]} {
            Fail "parameter $key is \"$value\", not a number"
        }
        lappend lines [format "+ %s=%.8g" $key $value]
    }
    return [join $lines \n]
}

# MODEL DECK

# A deck of the model alone at every code and VF given, one raw file a point named
# PREFIX_cCODE_vfVF.raw. EN rises at 1 ns, which puts the model's kick on its tank. The
# integration method is set on a .option line, because reset drops what the option command set.
proc modelfit::model_deck {title header card osdi codes vfs analysis prefix} {
    set runs {}
    foreach code $codes {
        foreach vf $vfs {
            append runs "alterparam code=$code\nalterparam vf=$vf\nreset\n$analysis\nwrite ${prefix}_c${code}_vf$vf.raw\n"
        }
    }
    return "$title
$header
.param vf=1.8 code=0
.option method=gear reltol=1e-4
vcc vcc 0 {vdd}
ibias vcc ibias 50u
ven ens0 0 pwl(0 0 1n 0 1.1n {vdd})
ren ens0 en 1k
vvf vf0 0 {vf}
rvf vf0 vf 1k
vt2 t2s 0 {vdd*floor(code/4)}
rt2 t2s t2 1k
vt1 t1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
rt1 t1s t1 1k
vt0 t0s 0 {vdd*(code-2*floor(code/2))}
rt0 t0s t0 1k
nxdut vcc 0 ibias en vf t2 t1 t0 outp outn boxwood_model
.include $card
.save v(outp) v(outn)
.control
pre_osdi $osdi
option method=gear reltol=1e-4
$runs.endc
.end"
}
