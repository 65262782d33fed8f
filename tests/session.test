package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tester corner.tcl]
source [file join $root tester search.tcl]
set cases [file join $root tests cases]
set work [file join $root build tests session]
file mkdir $work

testConstraint ngspice [expr {[auto_execok ngspice] ne "" && [info exists env(PDK_ROOT)]}]

# The behavioural stand-in slice takes its offset and LSB from the file passed
# in place of the cell netlist.
proc standin_netlist {name offset lsb} {
    global work
    set path [file join $work $name.spice]
    set out [open $path w]
    puts $out ".param standin_offset=$offset standin_lsb=$lsb"

    # The fixture's channel deskew is set for the real slice's pin loads. The
    # stand-in loads its pins with nothing, so every channel leads by the same
    # 80 ps and both window pulses keep equal widths.
    puts $out ".param win_e_rise=80p win_e_fall=80p win_l_rise=80p win_l_fall=80p"
    puts $out ".param strobe_rise=80p strobe_fall=80p rst_rise=80p rst_fall=80p"
    close $out
    return $path
}

proc standin_session {name seed offset lsb} {
    global work root cases
    set dir [file join $work $name]
    file mkdir $dir
    set header [file join $dir header.spice]
    set out [open $header w]
    puts $out [corner::header tt $seed]
    close $out
    set deck [file join $dir search.sp]
    search::write_deck $deck $header [standin_netlist $name $offset $lsb] \
        [file join $cases standin_whaslice.spice] \
        [corner::cell_library] \
        [file join $root benches tester.inc]
    set search::tstep 100p
    search::open_session $dir $deck
    search::send {{set numdgt=15}}
}

# Returns the second WIN_E rise, the TRIM3 pin and the VTEST pin after one
# short transient at the given parameters.
proc probe {parameters} {
    set commands {}
    dict for {name value} $parameters {
        lappend commands "alterparam $name=$value"
    }
    lappend commands reset {save v(win_e) v(trim3) v(vtest)} {tran 100p 20n} \
        {meas tran rise when v(win_e)=0.9 rise=2} \
        {meas tran trim3 find v(trim3) at=10n} \
        {meas tran vtest find v(vtest) at=19n} \
        {print rise trim3 vtest} {destroy all}
    set values {}
    foreach line [search::send $commands] {
        if {[regexp {^(rise|trim3|vtest) = (\S+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

# MECHANICS OF ONE SESSION
test session-1.1 {alterparam and reset change the trim pins and the test level} -constraints ngspice -body {
    standin_session mechanics 1 0 0.28m
    set low [probe {code 32 vtest 0}]
    set high [probe {code 40 vtest 1m}]
    search::close_session
    list [expr {[dict get $low trim3] < 0.1}] [expr {[dict get $high trim3] > 1.7}] \
        [format %.4f [dict get $low vtest]] [format %.4f [dict get $high vtest]]
} -result {1 1 1.2000 1.2010}

test session-1.2 {the mismatch draw stays fixed across resets} -constraints ngspice -body {
    standin_session seed1 1 0 0.28m
    set first [dict get [probe {code 32}] rise]
    probe {code 17}
    set again [dict get [probe {code 32}] rise]
    search::close_session
    standin_session seed2 2 0 0.28m
    set other [dict get [probe {code 32}] rise]
    search::close_session
    list [expr {$first eq $again}] [expr {$first ne $other}]
} -result {1 1}

test session-1.3 {a failed measurement stops the search} -constraints ngspice -body {
    standin_session failing 0 0 0.28m
    try {
        search::send {{tran 100p 20n} {meas tran late find v(count_q) at=50n}}
    } finally {
        search::close_session
    }
} -returnCodes error -match glob -result {ngspice failed:*}

# DECODE
test session-2.1 {an untrimmed stand-in reads every bit as 1} -constraints ngspice -body {
    standin_session decode 0 -2.7m 0.28m
    set far [search::spice_decode 0 16]
    set near [search::spice_decode 22 16]
    search::close_session

    # Frames 1 to 16 of the pattern hold 13 zeros
    list [dict get $far decisions] [dict get $far bit_errors] [dict get $near bit_errors]
} -result {{1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1} 13 0}

# THE SEARCH FROM THE COMMAND LINE
test trim-1.1 {the search trims a stand-in of negative offset} -constraints ngspice -body {
    set dir [file join $work trim]
    set output [exec tclsh [file join $root tester trim.tcl] -dir $dir -tstep 100p \
                    -slice [file join $cases standin_whaslice.spice] \
                    -netlist [standin_netlist trim -2.7m 0.28m] tt 0 2>@1]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }

    # CPU per step on the stand-in, for the record
    set in [open [file join $dir steps.log]]
    puts [outputChannel] [read $in]
    close $in

    dict with figures {
        list $code [expr {abs($offset_before_signed_mv + 2.7) <= 0.02}] \
            [expr {abs($offset_test_tester_mv - 0.1) <= 0.02}] [expr {abs($offset_normal_mv - 0.1) <= 0.02}] \
            [expr {$offset_after_mv <= 0.14 + 0.02}] $steps
    }
} -result {22 1 1 1 1 26}

test trim-1.2 {a slice that fails to load makes the search fail} -constraints ngspice -body {
    exec tclsh [file join $root tester trim.tcl] -dir [file join $work broken] \
        -slice [file join $cases broken_whaslice.spice] \
        -netlist [standin_netlist broken 0 0.28m] tt 0
} -returnCodes error -match glob -result {*trim search failed at tt, seed 0: ngspice failed:*}

test trim-1.3 {a missing cell netlist makes the search fail} -constraints ngspice -body {
    exec tclsh [file join $root tester trim.tcl] -dir [file join $work missing] \
        -netlist [file join $work no_such_cells.spice] tt 0
} -returnCodes error -match glob -result {*cannot read */no_such_cells.spice*}

cleanupTests
