source [file join $::root tools modelfit.tcl]
source [file join $::root benches post bank.tcl]

set pi [expr {acos(-1)}]

proc write_text {name text} {
    set file [file join $::tmpdir $name]
    set channel [open $file w]
    puts $channel $text
    close $channel
    return $file
}

# POLYNOMIAL FIT

case model.polyfit_known_cubic {
    set xs {-0.6 -0.4 -0.2 0 0.2 0.4 0.6}
    set ys {}
    foreach x $xs {
        lappend ys [expr {-0.01 + 1.25 * $x + 0.2 * $x * $x - 0.05 * $x * $x * $x}]
    }
    lassign [modelfit::polyfit $xs $ys 3] c0 c1 c2 c3
    expect_close $c0 -0.01 1e-9 c0
    expect_close $c1 1.25 1e-9 c1
    expect_close $c2 0.2 1e-9 c2
    expect_close $c3 -0.05 1e-9 c3
    expect_close [modelfit::polyval [list $c0 $c1 $c2 $c3] 0.5] [expr {-0.01 + 0.625 + 0.05 - 0.00625}] 1e-9 value
}

case model.polyfit_least_squares {
    # points off the line 1 + 2x by +e, -2e and +e, which the line's residual cannot reduce
    lassign [modelfit::polyfit {0 1 2} {1.1 2.8 5.1} 1] c0 c1
    expect_close $c1 2.0 1e-9 slope
    expect_close $c0 1.0 1e-9 intercept
}

case model.polyfit_too_few_points {
    expect_error {modelfit::polyfit {0 1} {1 2} 2} "*2 points cannot fix*"
}

case model.polyfit_garbled_value {
    expect_error {modelfit::polyfit {0 1 2} {1 x 3} 1} "*\"x\" is not a number*"
}

# FUNDAMENTAL ADMITTANCE

case model.admittance_of_a_capacitor {
    # v = V sin(wt) across C over whole cycles: Vs = V T/2, Vc = 0, Is = 0, Ic = C V w T/2
    set w [expr {2 * $pi * 2.5e9}]
    set half [expr {2e-9}]
    lassign [modelfit::admittance [expr {0.2 * $half}] 0 0 [expr {1e-12 * 0.2 * $w * $half}]] g b
    expect_close [expr {$b / $w}] 1e-12 1e-9 capacitance
    if {abs($g) > 1e-12} {
        error "conductance of a capacitor is $g"
    }
}

case model.admittance_of_a_conductance {
    lassign [modelfit::admittance 1e-10 0 -3e-13 0] g b
    expect_close $g -3e-3 1e-9 conductance
}

# TANH KNEE

case model.tanh_small_swing {
    # tanh(x) = x - x^3/3, whose cubic term gives 1 - A^2 / (4 vsat^2)
    expect_close [modelfit::tanh_ratio 0.1 1.0] [expr {1 - 0.01 / 4}] 2e-5 ratio
    expect_close [modelfit::tanh_knee 0.1 [modelfit::tanh_ratio 0.1 1.0]] 1.0 1e-6 knee
}

case model.tanh_ratio_out_of_range {
    expect_error {modelfit::tanh_knee 0.4 1.2} "*outside 0.3 to 1*"
}

# LOOP SHUNT KNEE

case model.knee_fit_known {
    set points {}
    foreach g {0.5e-3 1e-3 3e-3 10e-3} {
        lappend points [list $g [expr {20e-15 * $g / ($g + 0.4e-3)}]]
    }
    lassign [modelfit::knee_fit $points 0.1e-3] on knee
    expect_close $on 20e-15 1e-9 c_on
    expect_close $knee 0.4e-3 1e-9 g_knee
}

# RUN LOGS

case model.rows_read {
    set file [write_text rows.log "noise\nsplit 1.2 -0.7\nsplit 1.3 -0.6\n"]
    expect_equal [modelfit::rows $file split 2] {{1.2 -0.7} {1.3 -0.6}} rows
}

case model.rows_garbled {
    set file [write_text garbled.log "split 1.2 =\n"]
    expect_error {modelfit::rows $file split 2} "*holds \"=\", not a number*"
}

case model.rows_short {
    set file [write_text short.log "point 1.2 949\n"]
    expect_error {modelfit::rows $file point 8} "*with 2 of 8 values*"
}

case model.rows_missing {
    expect_error {modelfit::rows [file join $::tmpdir none.log] split 2} "*no such log*"
    set file [write_text empty.log "nothing here\n"]
    expect_error {modelfit::rows $file split 2} "*no \"split\" row*"
}

# BIT WEIGHTS

case bank.binary_weights {
    expect_close [expr {[weight_error_pct {55 110 220}] + 1}] 1 1e-12 "binary bank"
    # sum 5 over 7 gives an LSB of 5/7: bit 0 reads 1.4 of its weight
    expect_close [weight_error_pct {1 2 2}] 40.0 1e-9 "MSB at the size of bit 1"
    # sum 8 over 7: bit 0 reads 1.75 of its weight
    expect_close [weight_error_pct {2 2 4}] 75.0 1e-9 "LSB doubled"
}

case bank.garbled_bits {
    expect_error {weight_error_pct {55 -110 220}} "*not a positive number*"
    set file [write_text bank.log "c_bit0_ff = 54.8\nc_bit1_ff = 110.9\n"]
    expect_error {read_bits $file} "*no c_bit2_ff figure*"
}
