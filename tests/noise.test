package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model noise.tcl]
set cases [file join $root tests cases]

# A flat amplitude density from 1 kHz to 200 GHz, 40 points a decade
proc flat_spectrum {density} {
    set pairs {}
    for {set i 0} {$i <= 320} {incr i} {
        lappend pairs [expr {1e3 * 10 ** ($i / 40.0)}] $density
    }
    return $pairs
}

# WINDOW WEIGHTS
# By Parseval, a flat one-sided density S through the +1/-1 window pair gives
# S^2 times the window length, and through one box of length T gives S^2 T / 2.
test window-1.1 {white noise through the window pair integrates to S^2 Tw} -body {
    set variance [noise::integrate [flat_spectrum 1e-9] noise::window_weight]
    expr {abs($variance / (1e-18 * 1e-9) - 1.0) < 0.02}
} -result 1

test window-1.2 {white noise through the DAC box integrates to S^2 T / 2} -body {
    set variance [noise::integrate [flat_spectrum 1e-9] noise::box_weight_dac]
    expr {abs($variance / (1e-18 * 2.7e-9 / 2) - 1.0) < 0.02}
} -result 1

test window-1.3 {the window pair rejects a density held below 1 MHz} -body {
    set pairs {}
    foreach {f s} [flat_spectrum 1e-9] {
        lappend pairs $f [expr {$f < 1e6 ? $s : 0.0}]
    }
    expr {[noise::integrate $pairs noise::window_weight] < 1e-6 * 1e-18 * 1e-9}
} -result 1

# SPECTRUM FILES
test spectrum-1.1 {a missing spectrum file fails} -body {
    noise::read_spectrum [file join $cases no_such_spectrum.txt]
} -returnCodes error -match glob -result {*was not written*}

test spectrum-1.2 {a garbled spectrum file fails} -body {
    noise::read_spectrum [file join $cases spectrum_garbled.txt]
} -returnCodes error -match glob -result {unreadable line*}

test spectrum-1.3 {a short spectrum file fails} -body {
    noise::read_spectrum [file join $cases spectrum_short.txt]
} -returnCodes error -match glob -result {*holds 3 points}

cleanupTests
