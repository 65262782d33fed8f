package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model params.tcl]
source [file join $root tester scan.tcl]
set cases [file join $root tests cases]

proc close_to {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance}
}

# Integrator runs of a made-up part: early gain 2, late gain 1.8, VTEST path
# 0.7, zero-input difference +1 mV, test mode 0.2 mV higher, bit b worth
# 0.3 mV times 2^b at the integrators, and code 32 has only bit 5 set.
proc made_up_runs {} {
    set zero 1e-3
    set runs [dict create zero $zero early [expr {$zero - 2.0e-3}] late [expr {$zero + 1.8e-3}] \
                  test_zero [expr {$zero + 0.2e-3}] test_level [expr {$zero + 0.2e-3 - 1.4e-3}]]
    for {set bit 0} {$bit < 6} {incr bit} {
        set weight [expr {-0.3e-3 * (1 << $bit)}]
        set sign [expr {$bit == 5 ? -1.0 : 1.0}]
        dict set runs bit$bit [expr {$zero + $sign * $weight}]
    }
    return $runs
}

# MODEL PARAMETERS
test derive-1.1 {gains, test path and offsets of a known part} -body {
    set parameters [params::derive [made_up_runs] -0.5e-3]
    list [close_to [dict get $parameters gain_early] 2.0 1e-9] \
        [close_to [dict get $parameters gain_late] 1.8 1e-9] \
        [close_to [dict get $parameters path_test] 0.7 1e-9] \
        [close_to [dict get $parameters offset] 0.75e-3 1e-12] \
        [close_to [dict get $parameters mode_shift] 0.1e-3 1e-12]
} -result {1 1 1 1 1}

test derive-1.2 {a bit raised lowers the difference, in both halves of the code} -body {
    set parameters [params::derive [made_up_runs] 0.0]
    list [close_to [dict get $parameters weight0] -0.15e-3 1e-12] \
        [close_to [dict get $parameters weight5] -4.8e-3 1e-12]
} -result {1 1}

test derive-1.3 {a comparator trip above the zero-input difference makes the offset negative} -body {
    set parameters [params::derive [made_up_runs] 1.6e-3]
    close_to [dict get $parameters offset] -0.3e-3 1e-12
} -result 1

test derive-1.4 {runs left out give neutral values} -body {
    set parameters [params::derive [dict create zero 1e-3 early -1e-3]]
    list [dict get $parameters gain_late] [dict get $parameters path_test] \
        [dict get $parameters offset] [dict get $parameters weight3]
} -result {2.0 1.0 0.0 0.0}

test derive-1.5 {an early window that lowers the late side fails} -body {
    params::derive [dict create zero 1e-3 early 2e-3]
} -returnCodes error -match glob -result {early window gain * is not positive}

# TRIM STEPS
proc linear_trips {lsb} {
    set trips {}
    for {set code 0} {$code < 64} {incr code} {
        lappend trips [expr {$lsb * ($code - 32)}]
    }
    return $trips
}

test steps-1.1 {an even trim of either direction has its LSB in every step} -body {
    set rising [params::trim_steps [linear_trips 0.3e-3]]
    set falling [params::trim_steps [linear_trips -0.3e-3]]
    list [close_to [dict get $rising lsb] 0.3e-3 1e-12] [close_to [dict get $falling lsb] 0.3e-3 1e-12] \
        [close_to [dict get $rising smallest] 0.3e-3 1e-12] [close_to [dict get $falling largest] 0.3e-3 1e-12] \
        [close_to [dict get $rising half_span] 9.3e-3 1e-12]
} -result {1 1 1 1 1}

test steps-1.2 {a halved top bit steps back at the middle of the range} -body {
    set trips {}
    for {set code 0} {$code < 64} {incr code} {
        set value [expr {($code & 31) * 0.3e-3 + (($code >> 5) & 1) * 16 * 0.3e-3}]
        lappend trips [expr {-$value}]
    }
    set steps [params::trim_steps $trips]
    list [close_to [dict get $steps smallest] [expr {-15 * 0.3e-3}] 1e-12] \
        [close_to [dict get $steps largest] 0.3e-3 1e-12]
} -result {1 1}

test steps-1.3 {the largest and smallest steps do not depend on where they lie} -body {
    set low [linear_trips 0.3e-3]
    lset low 10 [expr {[lindex $low 10] + 0.1e-3}]
    set high [linear_trips 0.3e-3]
    lset high 50 [expr {[lindex $high 50] + 0.1e-3}]
    set a [params::trim_steps $low]
    set b [params::trim_steps $high]
    list [close_to [dict get $a largest] [dict get $b largest] 1e-15] \
        [close_to [dict get $a smallest] [dict get $b smallest] 1e-15] \
        [close_to [dict get $a largest] 0.4e-3 1e-12] [close_to [dict get $a smallest] 0.2e-3 1e-12]
} -result {1 1 1 1}

test steps-1.4 {a short list of trips fails} -body {
    params::trim_steps [lrange [linear_trips 0.3e-3] 0 62]
} -returnCodes error -result {63 trip points, 64 expected}

# SLICE WITH THE BENCH SOURCE
test injected-1.1 {the current sources go in after every device of the slice} -body {
    set path [makeFile {} injected.spice]
    params::injected_slice [file join $root spice whaslice.spice] $path
    set in [open $path]
    set lines [split [read $in] \n]
    close $in
    set previous [lsearch -regexp $lines {^Iprevious INTE INTL .* 3\.6n }]
    set source [lsearch -regexp $lines {^Iinject INTE INTL .* 13\.6n }]
    set last_device [lindex [lsearch -all -regexp $lines {^[xXcC]}] end]
    set ends [lsearch -regexp $lines {^\.ends}]
    list [expr {$previous > $last_device}] [expr {$source > $last_device}] [expr {$source < $ends}] \
        [lindex $lines 0]
} -result {1 1 1 {.param inject=0 previous=0}}

test injected-1.2 {a slice without .ends fails} -body {
    set broken [makeFile ".subckt whaslice VDD VSS\nR1 VDD VSS 1k\n" broken.spice]
    params::injected_slice $broken [file join [temporaryDirectory] out.spice]
} -returnCodes error -match glob -result {no .ends in *}

test probe-1.1 {the clock probe follows the netlist's naming} -body {
    set flat [makeFile "X7 VDD xcmp_clk xcmp_xp VDD sky130_fd_pr__pfet_01v8\n" flat.spice]
    set nested [makeFile ".subckt comparator VDD VSS STROBE INP INM OUT\nXM0 tail clk VSS VSS n\n" nested.spice]
    list [params::clock_probe $flat] [params::clock_probe $nested]
} -result {xslice.xcore.xcmp_clk xslice.xcore.xcmp.clk}

# SCAN RANGE AND SEED
test range-1.1 {the make scan example gives 65 levels} -body {
    lassign [scan::range -8m:8m:0.25m] first last step levels
    list [close_to $first -8e-3 1e-15] [close_to $last 8e-3 1e-15] [close_to $step 0.25e-3 1e-15] $levels
} -result {1 1 1 65}

test range-1.2 {a range in microvolts} -body {
    lindex [scan::range -500u:500u:100u] 3
} -result 11

test range-1.3 {a range that runs backwards fails} -body {
    scan::range 8m:-8m:0.25m
} -returnCodes error -result {VTEST range '8m:-8m:0.25m' ends below its start}

test range-1.4 {a range with two fields fails} -body {
    scan::range -8m:8m
} -returnCodes error -match glob -result {*must read FIRST:LAST:STEP*}

test range-1.5 {a zero step fails} -body {
    scan::range -8m:8m:0
} -returnCodes error -result {VTEST range '-8m:8m:0' needs a positive step}

test range-1.6 {a garbled level fails} -body {
    scan::range -8m:8x:0.25m
} -returnCodes error -match glob -result {*holds '8x', which is not a level}

test range-1.7 {an empty range fails} -body {
    scan::range ""
} -returnCodes error -match glob -result {*must read FIRST:LAST:STEP*}

test seed-1.1 {a missing seed fails} -body {
    scan::seed ""
} -returnCodes error -match glob -result {the scan needs a mismatch seed*}

test seed-1.2 {a seed that is not a number fails} -body {
    scan::seed three
} -returnCodes error -result {seed 'three' is not a whole number}

# SCAN COUNTS
test counts-1.1 {counts are read in order} -body {
    scan::counts "count -1.0e-03 250\ncount 0.0e+00 128\ncount 1.0e-03 3\n" 3
} -result {-1.0e-03 250 0.0e+00 128 1.0e-03 3}

test counts-1.2 {a missing level fails} -body {
    scan::counts "count -1.0e-03 250\ncount 0.0e+00 128\n" 3
} -returnCodes error -result {the scan read 2 counts, 3 expected}

test counts-1.3 {a count of unknown bits fails} -body {
    scan::counts "count 0.0e+00 X\n" 1
} -returnCodes error -result {unreadable count line 'count 0.0e+00 X'}

test counts-1.4 {a count above 256 fails} -body {
    scan::counts "count 0.0e+00 300\n" 1
} -returnCodes error -result {unreadable count line 'count 0.0e+00 300'}

cleanupTests
