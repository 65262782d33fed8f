package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tester search.tcl]
set cases [file join $root tests cases]

# STAND-IN MEASUREMENT
# A stand-in for the slice: a comparator whose input-referred trip point at
# code k is offset - (k - 32) x lsb. Sign -1 swaps the trim's direction. In
# test mode the trip is read in tester units, divided by the test-path gain.
proc standin {offset lsb sign difference gain phase mode code level} {
    global standin_steps
    incr standin_steps
    set trip [expr {$offset - $sign * ($code - 32) * $lsb}]
    if {$mode eq "normal"} {
        set trip [expr {$trip + $difference}]
    } else {
        set trip [expr {$trip / $gain}]
    }
    expr {$level < $trip ? 8 : ($level > $trip ? 0 : 4)}
}

proc run_standin {offset lsb {sign 1} {search_lsb 0.28e-3} {difference 0.0} {gain 1.0}} {
    global standin_steps
    set standin_steps 0
    set saved $search::lsb
    set search::lsb $search_lsb
    try {
        set result [search::trim [list standin $offset $lsb $sign $difference $gain]]
    } finally {
        set search::lsb $saved
    }
    dict set result steps $standin_steps
}

# Lists every way the result misses the stand-in's known answer: the best
# code, the offset before trim to 20 uV, the residual within LSB/2 + 20 uV,
# 26 steps (6 SAR, 5 for each of three bisections in test mode and one in
# normal mode, less the 4 of the SAR code's bracket that the 5 of its own
# replace).
proc misses {result offset lsb} {
    set problems {}
    set best 0
    for {set code 1} {$code < 64} {incr code} {
        if {abs($offset - ($code - 32) * $lsb) < abs($offset - ($best - 32) * $lsb)} {
            set best $code
        }
    }
    if {[dict get $result code] != $best} {
        lappend problems "code [dict get $result code], expected $best"
    }
    if {abs([dict get $result offset_before] - $offset) > 20e-6} {
        lappend problems "offset before [dict get $result offset_before], expected $offset"
    }
    if {[dict get $result offset_after] > $lsb / 2 + 20e-6} {
        lappend problems "offset after [dict get $result offset_after]"
    }
    set residual [expr {$offset - ([dict get $result code] - 32) * $lsb}]
    foreach name {trip_test trip_normal} {
        if {abs([dict get $result $name] - $residual) > 20e-6} {
            lappend problems "$name [dict get $result $name], expected $residual"
        }
    }
    if {[dict get $result steps] != 26} {
        lappend problems "[dict get $result steps] steps"
    }
    return $problems
}

# SEARCH ON THE STAND-IN
test search-1.1 {a positive offset is trimmed from above mid-scale} -body {
    set result [run_standin 3.1e-3 0.28e-3]
    list [dict get $result code] [misses $result 3.1e-3 0.28e-3]
} -result {43 {}}

test search-1.2 {a negative offset is trimmed from below mid-scale} -body {
    set result [run_standin -2.7e-3 0.28e-3]
    list [dict get $result code] [misses $result -2.7e-3 0.28e-3]
} -result {22 {}}

test search-1.3 {the signed offset before trim keeps its sign} -body {
    list [expr {[dict get [run_standin 3.1e-3 0.28e-3] offset_before] > 0}] \
        [expr {[dict get [run_standin -2.7e-3 0.28e-3] offset_before] < 0}]
} -result {1 1}

test search-1.4 {a null just above a code picks the neighbour below} -body {
    set result [run_standin 1.5e-3 0.28e-3]
    list [dict get $result code_sar] [dict get $result code] [misses $result 1.5e-3 0.28e-3]
} -result {37 37 {}}

test search-1.5 {a null just below a code picks the neighbour above} -body {
    set result [run_standin 1.64e-3 0.28e-3]
    list [dict get $result code_sar] [dict get $result code] [misses $result 1.64e-3 0.28e-3]
} -result {37 38 {}}

test search-1.6 {an offset far from mid-scale moves the bracket and still lands} -body {
    set result [run_standin 8.0e-3 0.30e-3]
    list [dict get $result code] [expr {abs([dict get $result offset_before] - 8.0e-3) < 20e-6}] \
        [dict get $result warnings]
} -result {59 1 {}}

test search-1.7 {an offset beyond the trim range is reported, not hidden} -body {
    set result [run_standin -9.5e-3 0.28e-3]
    list [dict get $result code] [expr {[dict get $result offset_after] > 0.2e-3}] \
        [llength [dict get $result warnings]]
} -result {0 1 1}

test search-1.8 {a SAR code at mid-scale reuses the untrimmed trip} -body {
    set result [run_standin 0.1e-3 0.28e-3]
    list [dict get $result code] [dict get $result steps] [format %.5f [expr {[dict get $result trip_test] * 1e3}]] \
        [expr {abs([dict get $result offset_before] - 0.1e-3) <= 20e-6}]
} -result {32 21 0.11000 1}

# With a 0.55 mV LSB the untrimmed bracket, built from the measured step,
# takes one bisection more than at 0.28 mV, so 27 steps is the plan without a
# bracket move.
test search-1.9 {a 0.55 mV LSB, as at ss_cold, needs no bracket move, both signs} -body {
    set found {}
    foreach offset {3.1e-3 -2.2e-3} {
        set result [run_standin $offset 0.55e-3 1 0.30e-3]
        set problems [lsearch -all -inline -not -glob [misses $result $offset 0.55e-3] "* steps"]
        lappend found $problems [expr {[dict get $result steps] <= 27}]
    }
    return $found
} -result {{} 1 {} 1}

# THE CHECKS CATCH A WRONG SEARCH
test search-2.1 {a slice with twice the LSB misses the tolerance} -body {
    expr {[misses [run_standin 3.1e-3 0.56e-3] 3.1e-3 0.28e-3] ne ""}
} -result 1

test search-2.2 {a search told twice the LSB misses the checks} -body {
    expr {[misses [run_standin 3.1e-3 0.28e-3 1 0.56e-3] 3.1e-3 0.28e-3] ne ""}
} -result 1

test search-2.3 {a trim of swapped sign misses the checks} -body {
    expr {[misses [run_standin 3.1e-3 0.28e-3 -1] 3.1e-3 0.28e-3] ne ""}
} -result 1

test search-2.4 {a trim of swapped sign leaves a trip point unmeasured} -body {
    expr {[llength [dict get [run_standin 3.1e-3 0.28e-3 -1] pinned]] > 0}
} -result 1

test search-2.5 {a stand-in with the other sign of offset misses the checks} -body {
    expr {[misses [run_standin -3.1e-3 0.28e-3] 3.1e-3 0.28e-3] ne ""}
} -result 1

# SMALLER OF TWO CODES
test pick-1.1 {the second code wins with the smaller magnitude} -body {
    search::pick 40 0.20e-3 41 -0.08e-3
} -result {41 -0.08e-3}

test pick-1.2 {the first code wins with the smaller magnitude} -body {
    search::pick 41 -0.08e-3 40 0.20e-3
} -result {41 -0.08e-3}

test pick-1.3 {a negative trip of larger magnitude loses} -body {
    search::pick 40 0.10e-3 39 -0.15e-3
} -result {40 0.10e-3}

test pick-1.4 {a negative trip of larger magnitude loses, other order} -body {
    search::pick 39 -0.15e-3 40 0.10e-3
} -result {40 0.10e-3}

test pick-1.5 {without a neighbour the first code stays} -body {
    search::pick 63 0.5e-3 "" ""
} -result {63 0.5e-3}

# BISECTION
# A stand-in whose normal-mode trip sits 0.22 mV below its test-mode trip.
# Offset 1.90 mV with a 0.28 mV LSB puts code 38 at +0.22 mV in test mode and
# 0.00 mV in normal mode, and code 39 at -0.06 and -0.28 mV. Production sees
# the test-mode trips alone, so it keeps 39 and leaves 0.28 mV in normal mode.
test search-3.1 {a mode difference that favours the other code leaves the test-mode choice} -body {
    set result [run_standin 1.90e-3 0.28e-3 1 0.28e-3 -0.22e-3]
    list [dict get $result code] [expr {abs([dict get $result offset_after] - 0.28e-3) <= 20e-6}] \
        [expr {abs([dict get $result trip_normal] + 0.28e-3) <= 20e-6}] [dict get $result steps]
} -result {39 1 1 26}

# Offset 1.70 mV puts code 38 at +0.02 mV in test mode and -0.20 mV in normal
# mode, code 39 at -0.26 and -0.48 mV.
test search-3.2 {a mode difference that agrees with the test-mode choice keeps it} -body {
    set result [run_standin 1.70e-3 0.28e-3 1 0.28e-3 -0.22e-3]
    list [dict get $result code] [expr {abs([dict get $result offset_after] - 0.20e-3) <= 20e-6}] \
        [dict get $result steps]
} -result {38 1 26}

# TEST-PATH GAIN
# Offset 1.85 mV on a 0.274 mV LSB puts code 38 at +0.206 mV and code 39 at
# -0.068 mV referred to VDET; with a test-path gain of 0.72 the tester reads
# +0.286 and -0.094 mV in tester units and keeps 39.
test gain-1.1 {the test-mode trip stays in tester units and the offset after trim is the normal-mode one} -body {
    set result [run_standin 1.85e-3 0.274e-3 1 0.28e-3 0.0 0.72]
    list [dict get $result code] [expr {abs([dict get $result trip_test] + 0.094e-3) <= 20e-6}] \
        [expr {abs([dict get $result offset_after] - 0.068e-3) <= 20e-6}]
} -result {39 1 1}

test bisect-1.1 {a known trip is found to the resolution} -body {
    set result [search::bisect [list standin 0.123e-3 0.28e-3 1 0.0 1.0] before test 32 0.0 0.28e-3]
    list [expr {abs([dict get $result trip] - 0.123e-3) <= 10e-6}] [dict get $result pinned]
} -result {1 none}

test bisect-1.2 {a trip beyond every move is pinned at the far edge} -body {
    set result [search::bisect [list standin 5e-3 0.28e-3 1 0.0 1.0] before test 32 0.0 0.28e-3]
    list [format %.2e [dict get $result trip]] [dict get $result pinned] [dict get $result moves]
} -result {1.96e-03 high 3}

test bisect-1.3 {a trip below the bracket moves it down} -body {
    set result [search::bisect [list standin -0.7e-3 0.28e-3 1 0.0 1.0] before test 32 0.0 0.28e-3]
    list [expr {abs([dict get $result trip] + 0.7e-3) <= 10e-6}] [dict get $result moves]
} -result {1 1}

test majority-1.1 {four ones of eight is a tie} -body {
    list [search::majority 5] [search::majority 4] [search::majority 3] [search::majority 8] [search::majority 0]
} -result {1 half 0 1 0}

# COUNT FILE
test count-1.1 {a good count file reads} -body {
    search::read_count [file join $cases count_good.txt] 8
} -result {frames 8 decisions {1 0 1 1 0 0 1 0} ones 4}

test count-1.2 {a garbled count file fails} -body {
    search::read_count [file join $cases count_garbled.txt] 8
} -returnCodes error -match glob -result {count file */count_garbled.txt is garbled: bad decisions line*}

test count-1.3 {a missing count file fails} -body {
    search::read_count [file join $cases count_missing.txt] 8
} -returnCodes error -match glob -result {count file */count_missing.txt is missing}

test count-1.4 {an empty count file fails} -body {
    search::read_count [file join $cases count_empty.txt] 8
} -returnCodes error -match glob -result {count file */count_empty.txt is empty}

test count-1.5 {a truncated count file fails} -body {
    search::read_count [file join $cases count_truncated.txt] 8
} -returnCodes error -match glob -result {count file */count_truncated.txt is truncated or garbled*}

test count-1.6 {a count that disagrees with its decisions fails} -body {
    search::read_count [file join $cases count_miscounted.txt] 8
} -returnCodes error -match glob -result {count file */count_miscounted.txt is garbled: ones 5*}

test count-1.7 {a count of the wrong length fails} -body {
    search::read_count [file join $cases count_good.txt] 64
} -returnCodes error -match glob -result {count file */count_good.txt holds 8 frames, 64 expected}

# PATTERN
# PRBS7 (x^7 + x^6 + 1) from the all-ones seed, one period typed in
set prbs7_period 0000001000001100001010001111001000101100111010100111110100001110001001001101101011011110110001101001011101110011001010101111111

test prbs7-1.1 {the pattern is the known PRBS7 period} -body {
    join [search::prbs7 127] ""
} -result $prbs7_period

test prbs7-1.2 {the pattern repeats after 127 bits} -body {
    set bits [search::prbs7 254]
    expr {[lrange $bits 0 126] eq [lrange $bits 127 end]}
} -result 1

test prbs7-1.3 {the fixture carries the same pattern, frame by frame} -body {
    set in [open [file join $root benches tester.inc]]
    set text [read $in]
    close $in
    regexp {Vpattern pattern 0 PWL\(([^)]*)\)} $text -> points
    set points [string map {+ " " \n " " n e-9} $points]
    set bits {}
    for {set frame 0} {$frame < 127} {incr frame} {
        set at [expr {($frame * 10.0 + 5.0) * 1e-9}]
        set value 0
        foreach {time level} $points {
            if {$time <= $at} { set value $level }
        }
        append bits $value
    }
    set bits
} -result $prbs7_period

# DRIFT
# A stand-in whose normal-mode trip moves by a known amount under each
# condition that the setter holds.
proc drift_setter {name value} {
    global drift_state
    dict set drift_state $name $value
}

proc drift_standin {shifts phase mode code level} {
    global drift_state
    set trip [expr {0.05e-3 - ($code - 32) * 0.28e-3}]
    dict for {name value} $drift_state {
        if {[dict exists $shifts $name $value]} {
            set trip [expr {$trip + [dict get $shifts $name $value]}]
        }
    }
    expr {$level < $trip ? 8 : ($level > $trip ? 0 : 4)}
}

test drift-1.1 {each condition's trip is found to 20 uV, shifts of both signs, nominal restored} -body {
    set drift_state {vdd 1.8 temp 27}
    set shifts {vdd {1.7 -0.31e-3 1.9 0.45e-3} temp {-40 0.12e-3 85 -0.6e-3}}
    set trips [search::drift [list drift_standin $shifts] drift_setter {code 32 trip_normal 0.05e-3} {vdd 1.8 temp 27}]
    set found {}
    foreach {condition expected} {1v7 -0.26e-3 1v9 0.50e-3 m40c 0.17e-3 85c -0.55e-3} {
        lappend found [expr {abs([dict get $trips $condition] - $expected) <= 20e-6}]
    }
    list $found $drift_state
} -result {{1 1 1 1} {vdd 1.8 temp 27}}

test drift-1.2 {a trip beyond every bracket move fails} -body {
    set drift_state {vdd 1.8 temp 27}
    search::drift [list drift_standin {vdd {1.7 5e-3}}] drift_setter {code 32 trip_normal 0.05e-3} {vdd 1.8 temp 27}
} -returnCodes error -match glob -result {*at 1v7 lies beyond its bracket*}

cleanupTests
