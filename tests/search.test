package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tester search.tcl]
set cases [file join $root tests cases]

# STAND-IN MEASUREMENT
# A stand-in for the slice: a comparator whose input-referred trip point at
# code k is offset - (k - 32) x lsb. Sign -1 swaps the trim's direction. In
# test mode the trip is read in tester units, divided by the test-path gain;
# normal mode adds the mode difference. Within half a band width of its trip
# the comparator alternates frame to frame and counts exactly half.
set standin_defaults {offset 0.0 lsb 0.28e-3 sign 1 difference 0.0 gain 1.0 band 0.14e-3}

proc standin {options phase mode code level} {
    global standin_steps
    dict incr standin_steps $phase
    dict with options {}
    set trip [expr {$offset - $sign * ($code - 32) * $lsb}]
    if {$mode eq "normal"} {
        set trip [expr {$trip + $difference}]
    } else {
        set trip [expr {$trip / $gain}]
    }
    set strobes [search::strobes_for $phase]
    if {abs($level - $trip) < $band / 2.0 || $level == $trip} {
        return [expr {$strobes / 2}]
    }
    expr {$level < $trip ? $strobes : 0}
}

proc standin_measure {args} {
    global standin_defaults standin_steps
    set standin_steps {}
    list standin [dict merge $standin_defaults $args]
}

# Steps of one phase, or of all phases
proc steps {{phase ""}} {
    global standin_steps
    if {$phase ne ""} {
        return [expr {[dict exists $standin_steps $phase] ? [dict get $standin_steps $phase] : 0}]
    }
    tcl::mathop::+ 0 {*}[dict values $standin_steps]
}

proc run_standin {offset lsb {sign 1} {search_lsb 0.28e-3} args} {
    set measure [standin_measure offset $offset lsb $lsb sign $sign {*}$args]
    set saved $search::lsb
    set search::lsb $search_lsb
    try {
        set result [search::trim $measure]
    } finally {
        set search::lsb $saved
    }
    dict set result steps [steps]
}

# Lists every way the result misses the stand-in's known answer: the best
# code, the offset before trim to 20 uV, the residual within LSB/2 + 20 uV,
# the test-mode trip at the code kept to 20 uV where refined, the normal-mode
# trip there to 20 uV, and the steps. The plan at a 0.28 mV LSB is 33 or 34
# steps: 6 SAR; the SAR code and its neighbour each to its first half count,
# which comes at the first or second count, and as their magnitudes overlap,
# both refined, 3 halvings for each edge of a 0.32 mV bracket and 4 for one
# of 0.64 mV; 1 for the untrimmed trip, whose bracket is centred on it; and
# 1 + 8 for the normal-mode trip, centred on the test-mode trip.
proc misses {result offset lsb steps {test_tolerance 20e-6}} {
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
    foreach {name tolerance} [list trip_test $test_tolerance trip_normal 20e-6] {
        if {abs([dict get $result $name] - $residual) > $tolerance} {
            lappend problems "$name [dict get $result $name], expected $residual"
        }
    }
    if {[dict get $result steps] != $steps} {
        lappend problems "[dict get $result steps] steps"
    }
    return $problems
}

# SEARCH ON THE STAND-IN
# Code 42 at +0.30 mV reads half at 0.28 mV, code 43 at +0.02 mV at 0
test search-1.1 {a positive offset is trimmed from above mid-scale} -body {
    set result [run_standin 3.1e-3 0.28e-3]
    list [dict get $result code] [misses $result 3.1e-3 0.28e-3 34]
} -result {43 {}}

# Code 22 at +0.10 mV reads half at 0.12 mV, code 23 at -0.18 mV at -0.16
test search-1.2 {a negative offset is trimmed from below mid-scale} -body {
    set result [run_standin -2.7e-3 0.28e-3]
    list [dict get $result code] [misses $result -2.7e-3 0.28e-3 33]
} -result {22 {}}

test search-1.3 {the signed offset before trim keeps its sign} -body {
    list [expr {[dict get [run_standin 3.1e-3 0.28e-3] offset_before] > 0}] \
        [expr {[dict get [run_standin -2.7e-3 0.28e-3] offset_before] < 0}]
} -result {1 1}

test search-1.4 {a null just above a code picks the neighbour below} -body {
    set result [run_standin 1.5e-3 0.28e-3]
    list [dict get $result code_sar] [dict get $result code] [misses $result 1.5e-3 0.28e-3 33]
} -result {37 37 {}}

test search-1.5 {a null just below a code picks the neighbour above} -body {
    set result [run_standin 1.64e-3 0.28e-3]
    list [dict get $result code_sar] [dict get $result code] [misses $result 1.64e-3 0.28e-3 34]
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

# 6 SAR, 8 for the SAR code, 9 for its neighbour and 9 for the normal-mode
# trip, with no untrimmed bisection of its own
test search-1.8 {a SAR code at mid-scale reuses the untrimmed trip} -body {
    set result [run_standin 0.1e-3 0.28e-3]
    list [dict get $result code] [dict get $result steps] [steps before] \
        [format %.5f [expr {[dict get $result trip_test] * 1e3}]] \
        [expr {abs([dict get $result offset_before] - 0.1e-3) <= 20e-6}]
} -result {32 32 0 0.10000 1}

# With a 0.55 mV LSB the untrimmed bracket is built from the measured step,
# and no bracket moves: no more steps than at 0.28 mV. The picks are clear, so
# the test-mode trip at the code kept is its first half level, within half a
# band of its centre.
test search-1.9 {a 0.55 mV LSB, as at ss_cold, needs no bracket move, both signs} -body {
    set found {}
    foreach offset {3.1e-3 -2.2e-3} {
        set result [run_standin $offset 0.55e-3 1 0.30e-3]
        set problems [lsearch -all -inline -not -glob [misses $result $offset 0.55e-3 0 90e-6] "* steps"]
        lappend found $problems [expr {[dict get $result steps] <= 34}]
    }
    return $found
} -result {{} 1 {} 1}

# THE CHECKS CATCH A WRONG SEARCH
test search-2.1 {a slice with twice the LSB misses the tolerance} -body {
    expr {[misses [run_standin 3.1e-3 0.56e-3] 3.1e-3 0.28e-3 34] ne ""}
} -result 1

test search-2.2 {a search told twice the LSB misses the checks} -body {
    expr {[misses [run_standin 3.1e-3 0.28e-3 1 0.56e-3] 3.1e-3 0.28e-3 34] ne ""}
} -result 1

test search-2.3 {a trim of swapped sign misses the checks} -body {
    expr {[misses [run_standin 3.1e-3 0.28e-3 -1] 3.1e-3 0.28e-3 34] ne ""}
} -result 1

test search-2.4 {a trim of swapped sign leaves a trip point unmeasured} -body {
    expr {[llength [dict get [run_standin 3.1e-3 0.28e-3 -1] pinned]] > 0}
} -result 1

test search-2.5 {a stand-in with the other sign of offset misses the checks} -body {
    expr {[misses [run_standin -3.1e-3 0.28e-3] 3.1e-3 0.28e-3 34] ne ""}
} -result 1

test search-2.6 {a stand-in without a band keeps the plan of the unrefined search} -body {
    set result [run_standin 3.1e-3 0.28e-3 1 0.28e-3 band 0.0]
    list [dict get $result code] [misses $result 3.1e-3 0.28e-3 26]
} -result {43 {}}

# LAZY REFINEMENT
# Offset 1.57 mV puts code 37 at +0.17 mV and code 38 at -0.11 mV, offset
# 1.51 mV code 37 at +0.11 mV and code 38 at -0.17 mV, 0.06 mV apart in
# magnitude within a 0.14 mV band. Code 37 reads its first half at 0.12 mV and
# code 38 at -0.16 mV, which alone would keep code 37 for both. Both bracket
# magnitudes reach 0.28 mV or more, so both are refined: 2 + 6 steps for code
# 37 and 1 + 8 for code 38.
test lazy-1.1 {a close pick goes to the neighbour, its magnitude the smaller} -body {
    set result [run_standin 1.57e-3 0.28e-3]
    list [dict get $result code] [misses $result 1.57e-3 0.28e-3 33] [steps sar_code] [steps neighbour]
} -result {38 {} 8 9}

test lazy-1.2 {a close pick stays at the SAR code, its magnitude the smaller} -body {
    set result [run_standin 1.51e-3 0.28e-3]
    list [dict get $result code] [misses $result 1.51e-3 0.28e-3 33] [steps sar_code] [steps neighbour]
} -result {37 {} 8 9}

# Offset -2.2 mV on a 0.55 mV LSB puts code 27 at +0.55 mV and code 28 at 0.
# Each reads its first half at the third count, in brackets of 0.44 to
# 0.60 mV and -0.08 to 0.08 mV, whose magnitudes part: 6 SAR, 3 and 3, 3 for
# the untrimmed trip and 1 + 8 for the normal-mode trip.
test lazy-1.3 {a clear pick refines nothing} -body {
    set result [run_standin -2.2e-3 0.55e-3 1 0.30e-3]
    list [dict get $result code] [steps sar_code] [steps neighbour] [dict get $result steps] \
        [expr {abs([dict get $result trip_sar] - 0.52e-3) <= 1e-9}] \
        [expr {abs([dict get $result trip_normal]) <= 10e-6}]
} -result {28 3 3 24 1 1}

# Refined, code 27's band reaches past its bracket's unread upper end at
# 0.60 mV, which costs a count there and a move of the edge's bracket.
test lazy-1.4 {refining both codes of the clear pick takes 18 steps instead of 6} -body {
    set measure [standin_measure offset -2.2e-3 lsb 0.55e-3]
    set at_sar [search::bisect $measure sar_code test 27 0.28e-3 0.32e-3 1]
    set at_neighbour [search::bisect $measure neighbour test 28 0.24e-3 0.32e-3 1]
    list [steps sar_code] [steps neighbour] [expr {abs([dict get $at_sar trip] - 0.55e-3) <= 20e-6}] \
        [expr {abs([dict get $at_neighbour trip]) <= 20e-6}] [dict get $at_sar pinned]
} -result {10 8 1 1 none}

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

test pick-1.6 {a tie keeps the first code} -body {
    search::pick 40 0.14e-3 41 -0.14e-3
} -result {40 0.14e-3}

test overlap-1.1 {brackets part where every magnitude of one is below the other's} -body {
    list [search::overlap {low 0.44e-3 high 0.60e-3 half 0.52e-3 trip 0.52e-3} \
              {low -0.08e-3 high 0.08e-3 half 0.0 trip 0.0}] \
        [search::overlap {low 0.44e-3 high 0.60e-3 half 0.52e-3 trip 0.52e-3} \
             {low -0.48e-3 high -0.16e-3 half -0.32e-3 trip -0.32e-3}] \
        [search::overlap {low -0.04e-3 high 0.28e-3 half 0.12e-3 trip 0.12e-3} \
             {low -0.40e-3 high -0.30e-3 trip -0.35e-3}]
} -result {0 1 0}

test overlap-1.2 {a refined trip counts as its band centre alone} -body {
    search::overlap {low -0.04e-3 high 0.60e-3 half 0.28e-3 trip 0.17e-3 band_low 0.10e-3 band_high 0.24e-3} \
        {low 0.18e-3 high 0.20e-3 trip 0.19e-3}
} -result 0

# MODE DIFFERENCE
# A stand-in whose normal-mode trip sits 0.22 mV below its test-mode trip.
# Offset 1.90 mV with a 0.28 mV LSB puts code 38 at +0.22 mV in test mode but
# 0.00 mV in normal mode, and code 39 at -0.06 and -0.28 mV. Production keeps
# 39, the smaller test-mode magnitude, and the offset after is 0.28 mV. The
# normal-mode bracket, centred on the test-mode trip, reads its first half at
# the third count, and the band's lower edge lies past the bracket's unread
# end: 3 + 5 + 2 steps for the normal-mode trip, 35 in all.
test search-3.1 {a mode difference leaves the test-mode pick} -body {
    set result [run_standin 1.90e-3 0.28e-3 1 0.28e-3 difference -0.22e-3]
    list [dict get $result code] [format %.2f [expr {[dict get $result offset_after] * 1e3}]] \
        [format %.2f [expr {[dict get $result trip_normal] * 1e3}]] \
        [format %.2f [expr {[dict get $result trip_test] * 1e3}]] [dict get $result steps]
} -result {39 0.28 -0.28 -0.06 35}

# Offset 1.70 mV puts code 38 at +0.02 and -0.20 mV and code 39 at -0.26 and
# -0.48 mV, and the normal-mode trip takes 10 steps as above.
test search-3.2 {a mode difference measures the normal-mode trip at the code kept} -body {
    set result [run_standin 1.70e-3 0.28e-3 1 0.28e-3 difference -0.22e-3]
    list [dict get $result code] [format %.2f [expr {[dict get $result offset_after] * 1e3}]] \
        [steps normal] [dict get $result steps]
} -result {38 0.20 10 35}

# Offset 1.85 mV on a 0.274 mV LSB puts code 38 at +0.206 mV and code 39 at
# -0.068 mV on VDET; with a test-path gain of 0.72 the tester reads +0.286
# and -0.094 mV. With a mode difference of -0.15 mV the normal-mode trip at
# code 39 is -0.218 mV.
test search-3.3 {the test-mode trip stays in tester units and the offset after is on VDET} -body {
    set result [run_standin 1.85e-3 0.274e-3 1 0.28e-3 difference -0.15e-3 gain 0.72]
    list [dict get $result code] [expr {abs([dict get $result trip_test] + 0.094e-3) <= 20e-6}] \
        [expr {abs([dict get $result offset_after] - 0.218e-3) <= 20e-6}]
} -result {39 1 1}

# BISECTION
test bisect-1.1 {a known trip is found to the resolution} -body {
    set result [search::bisect [standin_measure offset 0.123e-3 band 0.0] before test 32 0.0 0.28e-3]
    list [expr {abs([dict get $result trip] - 0.123e-3) <= 10e-6}] [dict get $result pinned]
} -result {1 none}

test bisect-1.2 {a trip beyond every move is pinned at the far edge} -body {
    set result [search::bisect [standin_measure offset 5e-3 band 0.0] before test 32 0.0 0.28e-3]
    list [format %.2e [dict get $result trip]] [dict get $result pinned] [dict get $result moves]
} -result {1.96e-03 high 3}

test bisect-1.3 {a trip below the bracket moves it down} -body {
    set result [search::bisect [standin_measure offset -0.7e-3 band 0.0] before test 32 0.0 0.28e-3]
    list [expr {abs([dict get $result trip] + 0.7e-3) <= 10e-6}] [dict get $result moves]
} -result {1 1}

# Both edges to half the resolution, so the centre too
proc band_misses {result trip band} {
    set problems {}
    foreach {name expected} [list trip $trip band_low [expr {$trip - $band / 2}] \
                                 band_high [expr {$trip + $band / 2}]] {
        if {abs([dict get $result $name] - $expected) > 10e-6} {
            lappend problems "$name [dict get $result $name], expected $expected"
        }
    }
    if {[dict get $result pinned] ne "none"} {
        lappend problems "pinned [dict get $result pinned]"
    }
    return $problems
}

test band-1.1 {a band centre is found to the resolution, both signs} -body {
    set found {}
    foreach trip {0.123e-3 -0.177e-3} {
        set result [search::bisect [standin_measure offset $trip] before test 32 0.0 0.28e-3 1]
        lappend found [band_misses $result $trip 0.14e-3]
    }
    return $found
} -result {{} {}}

test band-1.2 {without refining, the bisection stops at the first half count} -body {
    set result [search::bisect [standin_measure offset 0.06e-3] before test 32 0.0 0.28e-3]
    list [dict get $result trip] [dict get $result low] [dict get $result high] [steps] \
        [dict exists $result band_low]
} -result {0.0 -0.00028 0.00028 1 0}

# The first count, at 0, lies 0.01 mV inside the band's lower edge
test band-1.3 {a band centre off the first half level is found} -body {
    set result [search::bisect [standin_measure offset 0.06e-3] before test 32 0.0 0.28e-3 1]
    list [dict get $result half] [band_misses $result 0.06e-3 0.14e-3] [steps]
} -result {0.0 {} 9}

test band-1.4 {a wider band is found as wide} -body {
    set result [search::bisect [standin_measure offset -0.05e-3 band 0.30e-3] before test 32 0.0 0.28e-3 1]
    band_misses $result -0.05e-3 0.30e-3
} -result {}

# The bracket of 0.2 mV ends at 0.1 mV, inside the band's upper edge at 0.13 mV
test band-1.5 {a band edge beyond the bracket moves the edge's bracket} -body {
    set result [search::bisect [standin_measure offset 0.06e-3] before test 32 0.0 0.1e-3 1]
    band_misses $result 0.06e-3 0.14e-3
} -result {}

# Bands of 0.8 mV about -0.25 and +0.25 mV reach 0.65 mV past 0, but the
# edges' brackets reach 0.4 mV.
test band-1.6 {a band edge beyond every move is pinned, either edge} -body {
    set found {}
    foreach trip {-0.25e-3 0.25e-3} {
        set result [search::bisect [standin_measure offset $trip band 0.8e-3] before test 32 0.0 0.1e-3 1]
        lappend found [dict get $result pinned]
    }
    return $found
} -result {low high}

# The bracket about -0.16 mV reads mostly ones up to 0.12 mV and moves up to
# 0.14 to 0.74 mV, unread at 0.14 mV, where the band of 0.112 mV about
# 0.187 mV reads its first half at 0.215 mV: 5 + 3 counts, then 3 for the
# lower edge from 0.12 mV and 2 for the upper edge from 0.29 mV.
test band-1.7 {after a bracket move an edge starts from the last level read outside the band} -body {
    set result [search::bisect [standin_measure offset 0.187e-3 band 0.112e-3] normal normal 32 \
                    -0.16e-3 0.30e-3 1]
    list [band_misses $result 0.187e-3 0.112e-3] [dict get $result moves] [steps]
} -result {{} 1 13}

test band-1.8 {the refined normal-mode trip counts 4 strobes} -body {
    set measure [standin_measure offset 0.06e-3]
    set result [search::bisect $measure normal normal 32 0.0 0.28e-3 1]
    list [band_misses $result 0.06e-3 0.14e-3] [search::strobes_for normal] \
        [search::strobes_for drift_85c] [search::strobes_for neighbour]
} -result {{} 4 4 8}

test majority-1.1 {four ones of eight is a tie} -body {
    list [search::majority 5 8] [search::majority 4 8] [search::majority 3 8] [search::majority 8 8] \
        [search::majority 0 8]
} -result {1 half 0 1 0}

test majority-1.2 {two ones of four is a tie} -body {
    list [search::majority 3 4] [search::majority 2 4] [search::majority 1 4] [search::majority 4 4]
} -result {1 half 0 1}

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
    set offset 0.05e-3
    dict for {name value} $drift_state {
        if {[dict exists $shifts $name $value]} {
            set offset [expr {$offset + [dict get $shifts $name $value]}]
        }
    }
    standin [dict create offset $offset lsb 0.28e-3 sign 1 difference 0.0 gain 1.0 band 0.14e-3] \
        $phase $mode $code $level
}

# The drift trips stop at their first half count, so each lies inside its
# band, within half the band's width of the centre.
test drift-1.1 {each condition's trip lies in its band, shifts of both signs, nominal restored} -body {
    set drift_state {vdd 1.8 temp 27}
    set shifts {vdd {1.7 -0.31e-3 1.9 0.45e-3} temp {-40 0.12e-3 85 -0.6e-3}}
    set trips [search::drift [list drift_standin $shifts] drift_setter {code 32 trip_normal 0.05e-3} {vdd 1.8 temp 27}]
    set found {}
    foreach {condition expected} {1v7 -0.26e-3 1v9 0.50e-3 m40c 0.17e-3 85c -0.55e-3} {
        lappend found [expr {abs([dict get $trips $condition] - $expected) <= 0.07e-3}]
    }
    list $found $drift_state
} -result {{1 1 1 1} {vdd 1.8 temp 27}}

test drift-1.3 {a drift record of the other sign misses the band} -body {
    set drift_state {vdd 1.8 temp 27}
    set shifts {vdd {1.7 0.31e-3}}
    set trips [search::drift [list drift_standin $shifts] drift_setter {code 32 trip_normal 0.05e-3} {vdd 1.8 temp 27}]
    expr {abs([dict get $trips 1v7] + 0.26e-3) <= 0.07e-3}
} -result 0

test drift-1.4 {without a normal-mode record the brackets start from the test-mode trip} -body {
    set drift_state {vdd 1.8 temp 27}
    set shifts {vdd {1.7 -0.31e-3 1.9 0.45e-3} temp {-40 0.12e-3 85 -0.6e-3}}
    set trips [search::drift [list drift_standin $shifts] drift_setter \
                   {code 32 trip_normal "" trip_test 0.05e-3} {vdd 1.8 temp 27}]
    set found {}
    foreach {condition expected} {1v7 -0.26e-3 1v9 0.50e-3 m40c 0.17e-3 85c -0.55e-3} {
        lappend found [expr {abs([dict get $trips $condition] - $expected) <= 0.07e-3}]
    }
    set found
} -result {1 1 1 1}

test drift-1.2 {a trip beyond every bracket move fails} -body {
    set drift_state {vdd 1.8 temp 27}
    search::drift [list drift_standin {vdd {1.7 5e-3}}] drift_setter {code 32 trip_normal 0.05e-3} {vdd 1.8 temp 27}
} -returnCodes error -match glob -result {*at 1v7 lies beyond its bracket*}

cleanupTests
