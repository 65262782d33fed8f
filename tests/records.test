package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tester records.tcl]

# VERDICT
test verdict-1.1 {a floor is met at and above its limit, in both orders} -body {
    list [verdict 8.3 min 8] [verdict 8 min 8] [verdict 7.9 min 8]
} -result {meets meets misses}

test verdict-1.2 {a ceiling is met at and below its limit, in both orders} -body {
    list [verdict 0.95 max 2.5] [verdict 2.5 max 2.5] [verdict 2.6 max 2.5]
} -result {meets meets misses}

test verdict-1.3 {a figure with no bound is printed} -body {
    verdict -10.1 "" ""
} -result printed

test verdict-1.4 {a missing or garbled figure is never a pass} -body {
    list [verdict "" max 2] [verdict 1.2.3 max 2]
} -result {{no value} {unreadable: 1.2.3}}

# COMMAND LINE
test records-1.1 {an unknown record fails} -body {
    exec tclsh [file join $root tester records.tcl] sweeps
} -returnCodes error -match glob -result {usage:*}

test records-1.2 {an unknown corner fails} -body {
    exec tclsh [file join $root tester records.tcl] crossings nokit
} -returnCodes error -match glob -result {unknown corner 'nokit'*}

test records-1.3 {a job count that is no whole number fails} -body {
    exec tclsh [file join $root tester records.tcl] ramps -jobs two
} -returnCodes error -match glob -result {usage:*}

cleanupTests
