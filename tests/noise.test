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

test window-1.4 {white noise through the comparator phase integrates to S^2 T / 2} -body {
    set noise::integration_time 50e-12
    set variance [noise::integrate [flat_spectrum 1e-9] noise::box_weight_comparator]
    expr {abs($variance / (1e-18 * 50e-12 / 2) - 1.0) < 0.02}
} -result 1

# COMPARATOR FRONT END
test front-1.1 {the tail and pair come out whole, in order, continuation lines joined} -body {
    set text [noise::comparator_front [file join $cases comparator_front.spice]]
    set lines [split $text \n]
    list [llength $lines] [lindex $lines 0] [string match "XM0 tail clk VSS VSS * mult=1 m=1" [lindex $lines 1]] \
        [string match "XM2 xp INM tail VSS *W=8 nf=2 mult=1 m=1" [lindex $lines 3]] [lindex $lines end]
} -result {5 {.subckt comparator_front VSS clk INP INM xn xp} 1 1 .ends}

test front-1.2 {a netlist with no comparator fails} -body {
    noise::comparator_front [file join $cases standin_whaslice.spice]
} -returnCodes error -match glob -result {no comparator subcircuit*}

test front-1.3 {a pair with its drains swapped fails} -body {
    noise::comparator_front [file join $cases comparator_swapped.spice]
} -returnCodes error -match glob -result {*not wired as expected}

cleanupTests
