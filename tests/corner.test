package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tester corner.tcl]

test corner-1.1 {an unknown corner fails} -body {
    corner::get nokit
} -returnCodes error -result {unknown corner 'nokit', expected one of: tt, ss_cold, ff_hot, or a crossing: ss_cold_1v9, ff_hot_1v7, ss_cold_rc_low, ff_hot_rc_high}

test corner-1.5 {a crossing takes its passives apart from its process} -body {
    set header [corner::header ss_cold_rc_low 0]
    list [regexp -line {corners/ss\.spice$} $header] [regexp -line {rescap/res_low__cap_low\.spice$} $header] \
        [regexp -line {^\.param vdd=1.7$} $header] [regexp -line {^\.temp -40$} $header]
} -result {1 1 1 1}

test corner-1.2 {an unknown corner fails from the command line} -body {
    exec tclsh [file join $root tester corner.tcl] nokit 3
} -returnCodes error -match glob -result {unknown corner 'nokit'*}

test corner-1.3 {a seed turns mismatch on and fixes its draw} -body {
    set header [corner::header tt 3]
    list [regexp -line {^\.param MC_MM_SWITCH=1$} $header] [regexp -line {^\.option seed=3$} $header]
} -result {1 1}

test corner-1.4 {seed 0 has no mismatch} -body {
    set header [corner::header ss_cold 0]
    list [regexp -line {^\.param MC_MM_SWITCH=0$} $header] [regexp {seed=} $header] \
        [regexp -line {^\.param vdd=1.7$} $header] [regexp -line {^\.temp -40$} $header]
} -result {1 0 1 1}

cleanupTests
