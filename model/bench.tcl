set here [file dirname [file normalize [info script]]]
source [file join $here params.tcl]
source [file join $here noise.tcl]

proc usage {} {
    puts stderr "usage: tclsh model/bench.tcl -agreement|-dac|-ber|-params ?-dir DIR? ?-netlist FILE? ?CORNER ?SEED??"
    exit 2
}

# Compiles a testbench around the model into the run folder and runs it,
# returning its output. Any failure of either is an error.
proc model_run {bench arguments} {
    global root run_dir
    set vvp [file join $run_dir $bench.vvp]
    if {![file exists $vvp]} {
        exec iverilog -g2012 -o $vvp [file join $root model whaslice_model.sv] \
            [file join $root model $bench.sv] 2>@1
    }
    set status [catch {exec vvp -n $vvp {*}$arguments 2>@1} output]
    if {$status || [regexp -line {^(FATAL|ERROR)} $output]} {
        error "$bench failed: $output"
    }
    return $output
}

proc model_trips {parameters mode {code ""}} {
    set arguments [list +params=$parameters +noise_off +mode=$mode]
    if {$code ne ""} {
        lappend arguments +code=$code
    }
    set trips [dict create]
    foreach line [split [model_run trip_tb $arguments] \n] {
        if {[regexp {^trip (\d+) (\S+)$} $line -> number value]} {
            dict set trips $number $value
        }
    }
    set expected [expr {$code eq "" ? 64 : 1}]
    if {[dict size $trips] != $expected} {
        error "trip_tb gave [dict size $trips] trip points, $expected expected"
    }
    return $trips
}

# TRANSISTORS' TRIP
# Near its trip the slice alternates its decisions, so a count reads half its
# strobes over a band of levels. Its two edges are bisected, one with a half
# count taken as mostly ones and one as mostly zeros, in a bracket about the
# model's trip that moves by its own width when the edge lies beyond it.
# Counts of 4 strobes show the alternation as well as counts of 8.
proc count_as {ones_at_half phase mode code level} {
    set ones [search::spice_measure $phase $mode $code $level]
    if {2 * $ones == $search::strobes} {
        return [expr {$ones_at_half ? $ones + 1 : $ones - 1}]
    }
    return $ones
}

proc band_edges {centre} {
    set search::strobes 4
    set low [search::bisect [list count_as 0] band_low test 32 $centre [expr {32 * $search::resolution}]]

    # The band is a few tenths of a millivolt wide at most
    set reach [expr {16 * $search::resolution}]
    set high [search::bisect [list count_as 1] band_high test 32 \
                  [expr {[dict get $low trip] + $reach}] $reach]
    foreach edge [list $low $high] {
        if {[dict get $edge pinned] ne "none"} {
            error "the transistors' trip lies beyond its bracket and its last move"
        }
    }
    list [dict get $low trip] [dict get $high trip]
}

proc print_parameters {parameters} {
    dict for {name value} $parameters {
        if {[string match gain* $name] || $name eq "path_test"} {
            search::figure $name [format %.5f $value]
        } else {
            search::figure ${name}_mv [search::millivolts $value]
        }
    }
}

# OPTIONS
set root [file dirname $here]
set mode ""
set run_dir ""
set netlist ""
set positional {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set arg [lindex $argv $i]
    switch -- $arg {
        -agreement - -dac - -ber - -params { set mode [string range $arg 1 end] }
        -dir { set run_dir [lindex $argv [incr i]] }
        -netlist { set netlist [lindex $argv [incr i]] }
        default {
            if {[string match -* $arg]} usage
            lappend positional $arg
        }
    }
}
if {$mode eq ""} usage

# MODELS, NETLIST AND RUN FOLDER
if {[catch {corner::files $positional $run_dir $netlist [file join $root build model]} files]} {
    puts stderr $files
    exit 2
}
dict with files {
    set run_dir $dir
}
set deck_files [dict create header $header netlist $netlist \
                    slice [file join $root spice whaslice.spice] cells [corner::cell_library] \
                    fixture [file join $root benches tester.inc] vdd $vdd]
if {![info exists env(SIGNOFF_TEMP)]} {
    set env(SIGNOFF_TEMP) [dict get [corner::get $corner] temp]
}
set parameter_file [file join $run_dir params.txt]

set status [catch {
    switch -- $mode {
        agreement {
            # MODEL AGAINST TRANSISTORS
            # The transistors' trip is bisected in a bracket about the model's,
            # which moves by its own width when the trip lies beyond it.
            set measured [params::measure $deck_files $run_dir]
            set parameters [dict get $measured parameters]
            params::write $parameter_file $parameters
            set trip_model [dict get [model_trips $parameter_file test 32] 32]

            set deck [file join $run_dir trip.sp]
            dict with deck_files {
                search::write_deck $deck $header $netlist $slice $cells $fixture $vdd
            }
            search::open_session $run_dir $deck
            set edges [band_edges $trip_model]
            search::close_session
            set trip_spice [expr {([lindex $edges 0] + [lindex $edges 1]) / 2}]

            print_parameters $parameters
            dict with measured comparator {
                search::figure comparator_trip_mv [search::millivolts $trip]
                search::figure comparator_after_one_mv [search::millivolts $after_one]
                search::figure comparator_after_zero_mv [search::millivolts $after_zero]
            }
            search::figure trip_model_mv [search::millivolts $trip_model]
            search::figure band_low_mv [search::millivolts [lindex $edges 0]]
            search::figure band_high_mv [search::millivolts [lindex $edges 1]]
            search::figure trip_spice_mv [search::millivolts $trip_spice]
            search::figure trip_error_mv [search::millivolts [expr {abs($trip_model - $trip_spice)}]]
        }
        dac {
            # TRIM STEPS
            # Normal-mode trips of all 64 codes. Steps do not depend on the
            # offset, the late gain or the test path, so those runs are left out.
            set measured [params::measure $deck_files $run_dir {early bits} 0]
            set parameters [dict get $measured parameters]
            params::write $parameter_file $parameters
            set trips [model_trips $parameter_file normal]
            set out [open [file join $run_dir trips.txt] w]
            dict for {code trip} $trips {
                puts $out "$code $trip"
            }
            close $out
            set steps [params::trim_steps [lmap code [lsort -integer [dict keys $trips]] {dict get $trips $code}]]
            print_parameters [dict filter $parameters key weight* gain_early]
            dict with steps {
                search::figure lsb_mv [search::millivolts $lsb]
                search::figure largest_step_mv [search::millivolts $largest]
                search::figure smallest_step_mv [search::millivolts $smallest]
                search::figure step_31_32_lsb [format %.4f $step_31_32]
                search::figure half_span_mv [search::millivolts $half_span]
            }
        }
        ber {
            # BIT ERROR RATE
            # 2.5 mV pulses, the noise estimate, and 0.2 mV of offset of
            # either sign, which the trim leaves at most. The larger rate stands.
            set noise [noise::run [dict get $deck_files header] [dict get $deck_files netlist] \
                           [file join $run_dir noise]]
            set measured [params::measure $deck_files $run_dir {early late} 0]
            set noise_rms [expr {[dict get $noise window_rms_uv] * 1e-6}]
            set parameters [dict merge [dict get $measured parameters] [dict create noise_rms $noise_rms]]
            set worst 0.0
            foreach {sign model_seed bit_seed} {1 11 101 -1 12 102} {
                dict set parameters offset [expr {$sign * 0.2e-3}]
                params::write $parameter_file $parameters
                set output [model_run ber_tb [list +params=$parameter_file +seed=$model_seed \
                                                 +bit_seed=$bit_seed +frames=100000 +amplitude=2.5e-3]]
                if {![regexp -line {^frames (\d+)$} $output -> frames]
                    || ![regexp -line {^errors (\d+)$} $output -> errors]} {
                    error "ber_tb printed no count: $output"
                }
                set rate [expr {double($errors) / $frames}]
                search::figure [expr {$sign > 0 ? "ber_offset_plus" : "ber_offset_minus"}] [format %.3e $rate]
                set worst [expr {max($worst, $rate)}]
            }
            search::figure gain_early [format %.5f [dict get $parameters gain_early]]
            search::figure gain_late [format %.5f [dict get $parameters gain_late]]
            search::figure noise_rms_uv [format %.1f [dict get $noise window_rms_uv]]
            search::figure frames $frames
            search::figure ber [format %.3e $worst]
        }
        params {
            # ALL PARAMETERS
            set noise [noise::run [dict get $deck_files header] [dict get $deck_files netlist] \
                           [file join $run_dir noise]]
            set measured [params::measure $deck_files $run_dir]
            set parameters [dict merge [dict get $measured parameters] \
                                [dict create noise_rms [expr {[dict get $noise window_rms_uv] * 1e-6}]]]
            params::write $parameter_file $parameters
            print_parameters $parameters
            search::figure comparator_trip_mv [search::millivolts [dict get $measured comparator trip]]
            search::figure parameter_file $parameter_file
        }
    }
} message]
if {$status} {
    catch search::close_session
    puts stderr "model bench failed at $corner, seed $seed: $message"
    exit 1
}
