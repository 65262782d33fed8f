set here [file dirname [file normalize [info script]]]
source [file join $here corner.tcl]
source [file join $here search.tcl]

proc usage {} {
    puts stderr "usage: tclsh tester/trim.tcl ?-decode? ?-drift? ?-decision ?-amplitudes LIST?? ?-slice FILE? ?-netlist FILE? ?-dir DIR? ?-tstep T? ?CORNER ?SEED??"
    exit 2
}

# OPTIONS
set root [file dirname $here]
set decode 0
set drift 0
set decision 0
set amplitudes {1m}
set slice [file join $root spice whaslice.spice]
set netlist ""
set run_dir ""
set positional {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set arg [lindex $argv $i]
    switch -- $arg {
        -decode { set decode 1 }
        -drift { set drift 1 }
        -decision { set decision 1 }
        -amplitudes { set amplitudes [lindex $argv [incr i]] }
        -slice { set slice [lindex $argv [incr i]] }
        -netlist { set netlist [lindex $argv [incr i]] }
        -dir { set run_dir [lindex $argv [incr i]] }
        -tstep { set search::tstep [lindex $argv [incr i]] }
        default {
            if {[string match -* $arg]} usage
            lappend positional $arg
        }
    }
}

# MODELS, NETLIST AND RUN FOLDER
if {[catch {corner::files $positional $run_dir $netlist [file join $root build trim]} files]} {
    puts stderr $files
    exit 2
}
dict with files {
    set run_dir $dir
}
set cells [corner::cell_library]

# Supply and temperature of the trim, which the drift run returns to
if {[info exists env(SIGNOFF_VDD)] && [info exists env(SIGNOFF_TEMP)]} {
    set nominal [dict create vdd $env(SIGNOFF_VDD) temp $env(SIGNOFF_TEMP)]
} else {
    set nominal [dict filter [corner::get $corner] key vdd temp]
}
set fixture [file join $root benches tester.inc]
set deck [file join $run_dir search.sp]
file delete [file join $run_dir steps.log]

# SEARCH
set status [catch {
    search::write_deck $deck $header $netlist $slice $cells $fixture $vdd
    search::open_session $run_dir $deck
    if {$decision} {
        # The decision is timed on a part trimmed where it runs, to the SAR's
        # code, as the tester trims every part before it ships.
        set code_sar [search::sar search::spice_measure]
        set decided {}
        foreach amplitude $amplitudes {
            dict set decided $amplitude [search::spice_decision $code_sar $amplitude]
        }
    } else {
        # The decode and the drift record need the code alone
        set records {before normal}
        if {$decode || $drift} { set records {} }
        set result [search::trim search::spice_measure $records]
    }
    if {$decode} {
        set decoded [search::spice_decode [dict get $result code]]
    }
    if {$drift} {
        set drifted [search::drift search::spice_measure search::spice_condition $result $nominal]
    }
    set cpu_total [search::cpu]
    search::close_session
} message]
if {$status} {
    catch search::close_session
}

# STEP LOG
# The session logs each step as it runs, and the outcome goes at its end.
set out [open [file join $run_dir steps.log] a]
if {[info exists result]} {
    foreach warning [concat [dict get $result warnings] [dict get $result pinned]] {
        puts $out "warning: $warning"
    }
}
if {[info exists decoded]} {
    puts $out "decode: [dict get $decoded bit_errors] errors, [format %.2f [dict get $decoded cpu]] s"
    puts $out "decisions [join [dict get $decoded decisions] {}]"
    puts $out "expected  [join [dict get $decoded expected] {}]"
}
if {$status} {
    puts $out "failed: $message"
}
close $out

if {$status} {
    puts stderr "trim search failed at $corner, seed $seed: $message"
    exit 1
}

# DECISION
if {$decision} {
    search::figure code $code_sar
    dict for {amplitude times} $decided {
        set suffix [expr {[llength $amplitudes] > 1 ? "_$amplitude" : ""}]
        dict with times {
            search::figure delay_bit1${suffix}_ns [format %.4f $delay_bit1]
            search::figure delay_bit0${suffix}_ns [format %.4f $delay_bit0]
            search::figure delay${suffix}_ns [format %.4f $delay]
        }
    }
    search::figure steps [llength $search::steps]
    search::figure cpu_s [format %.1f $cpu_total]
    exit 0
}

# A trip point outside every bracket was never measured, so no figure stands
if {[llength [dict get $result pinned]]} {
    puts stderr "trim search failed at $corner, seed $seed: [join [dict get $result pinned] {; }]"
    exit 1
}

# FIGURES
foreach warning [dict get $result warnings] {
    puts stderr "warning: $warning"
}
dict with result {
    search::figure code $code
    if {$offset_before ne ""} {
        search::figure offset_before_signed_mv [search::millivolts $offset_before]
        search::figure offset_before_mv [search::millivolts [expr {abs($offset_before)}]]
    }
    search::figure offset_test_tester_mv [search::millivolts $trip_test]
    if {$trip_normal ne ""} {
        search::figure offset_normal_mv [search::millivolts $trip_normal]
        search::figure offset_after_mv [search::millivolts $offset_after]
    }
}
search::figure steps [llength $search::steps]
search::figure cpu_s [format %.1f $cpu_total]
if {$decode} {
    search::figure bit_errors [dict get $decoded bit_errors]
}
if {$drift} {
    set worst 0.0
    dict for {condition trip} $drifted {
        search::figure offset_${condition}_mv [search::millivolts $trip]
        set worst [expr {max($worst, abs($trip))}]
    }
    search::figure offset_drift_mv [search::millivolts $worst]
}
