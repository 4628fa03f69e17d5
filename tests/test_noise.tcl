source [file join $::root benches post noise.tcl]

set boltzmann 1.380649e-23
set case [file join $::root tests cases noise_spectrum_raw.txt]

# LEESON FORM
# At 2.5 GHz the tank's own parallel resistance is 4.72 Ohm (1 + Q^2) with Q = 9.98.
case noise.tank_rp {
    expect_close [noise::tank_rp 2.5e9] 475.22 0.001 "parallel resistance"
}

case noise.leeson_known {
    # F = 10 against the tank, 0.4 V peak, Q 5, 300 K
    set rp [noise::tank_rp 2.5e9]
    set density [expr {10 * 4 * $::boltzmann * 300 / $rp}]
    set result [noise::leeson 2.5e9 $density 0.4 5 300]
    expect_close [dict get $result f_factor] 10 1e-9 "noise factor"
    set expected [expr {10 * log10(2 * 10 * $::boltzmann * 300 / (0.16 / (2 * $rp)) * (1 + (2.5e9 / 1e7) ** 2))}]
    expect_close [dict get $result dbc] $expected 1e-6 "phase noise"
    expect_close $expected -105.12 0.0002 "hand figure"
}

case noise.leeson_scaling {
    set base [dict get [noise::leeson 2.5e9 1e-21 0.4 5 300] dbc]
    # twice the noise is 3 dB up, twice the swing 6 dB down, twice the Q 6 dB down
    expect_close [expr {[dict get [noise::leeson 2.5e9 2e-21 0.4 5 300] dbc] - $base}] 3.0103 0.001 "noise doubled"
    expect_close [expr {[dict get [noise::leeson 2.5e9 1e-21 0.8 5 300] dbc] - $base}] -6.0206 0.001 "swing doubled"
    expect_close [expr {[dict get [noise::leeson 2.5e9 1e-21 0.4 10 300] dbc] - $base}] -6.0205 0.001 "Q doubled"
}

case noise.leeson_bad_input {
    expect_error {noise::leeson 2.5e9 1e-21 0 5 300} "*swing*"
    expect_error {noise::leeson 2.5e9 -1e-21 0.4 5 300} "*noise density*"
    expect_error {noise::leeson 2.5e9 1e-21 0.4 {} 300} "*Q is*"
}

# SPECTRUM AND CONTRIBUTORS
case noise.spectrum_read {
    set spectrum [noise::read_spectrum $::case 1]
    expect_close [dict get $spectrum frequency] 2.5e9 1e-12 "frequency"
    expect_close [dict get $spectrum {onoise_n.xr1.nr1_body thermal noise}] 3e-9 1e-12 "name with spaces"
    expect_close [dict get $spectrum onoise_spectrum] 5.001e-9 1e-4 "total"
}

case noise.contributors_known {
    set totals [noise::device_totals [noise::read_spectrum $::case 1]]
    expect_equal [lsort [dict keys $totals]] {n.xr1.nr1 q.xcore.x1.qnpn13g2 rhold} "device totals"
    # the hold resistor of the bench is left out, so the HBT has 16 of 25 parts
    set ranked [noise::contributors $totals {}]
    expect_equal [lindex $ranked 0] xcore.x1 "largest"
    expect_close [lindex $ranked 1] 64.0 1e-6 "largest share"
    expect_equal [lindex $ranked 3] xr1 "second"
    expect_close [lindex $ranked 4] 36.0 1e-6 "second share"
}

case noise.spectrum_bad_input {
    expect_error {noise::read_spectrum [file join $::tmpdir none.raw] 1} "*no such raw file*"
    set garbled [file join $::tmpdir garbled.raw]
    set channel [open $::case]
    set text [read $channel]
    close $channel
    set channel [open $garbled w]
    puts -nonewline $channel [string map {2.500000000000000e+09 2.5e+09x} $text]
    close $channel
    expect_error {noise::read_spectrum $garbled 1} "*not a number*"
    set short [file join $::tmpdir short.raw]
    set channel [open $short w]
    puts -nonewline $channel [string range $text 0 [expr {[string length $text] / 2}]]
    close $channel
    expect_error {noise::read_spectrum $short 1} "*values for 3 points*"
    expect_error {noise::contributors [dict create rhold 1e-20] {}} "*no device of the IP*"
}

case noise.tank_q {
    # 2 pi 2.5 GHz 3 nH / 4.72 Ohm
    expect_close [noise::tank_q 2.5e9] 9.9837 0.0001 "tank Q"
}
