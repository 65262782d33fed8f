source [file join [file dirname [info script]] .. tester search.tcl]

namespace eval params {
    variable level 1e-3           ;# test level of the gain runs
    variable stop 18n             ;# past frame 1's strobe at every corner
    variable inject_span 2e-6     ;# comparator bracket, about +-15 mV on the integrators
    variable inject_steps 11
    variable probe ""
    variable mid_code 32
}

# The comparator's clock node. Magic's extraction flattens the core, so its
# inner nets carry the instance name with an underscore.
proc params::clock_probe {netlist} {
    set in [open $netlist]
    set text [read $in]
    close $in
    if {[regexp {\mxcmp_clk\M} $text]} {
        return xslice.xcore.xcmp_clk
    }
    return xslice.xcore.xcmp.clk
}

# The slice with current sources between the integrator nodes, appended
# after every device, so that the mismatch draws keep their order. Each moves
# charge from the early to the late node between the fall of RST and the
# strobe, one in frame 0 and one in frame 1, and stops before the comparator
# takes its inputs.
proc params::injected_slice {slice path} {
    set in [open $slice]
    set text [read $in]
    close $in
    set text ".param inject=0 previous=0\n$text"
    set source "* MODEL BENCH SOURCES\n"
    append source "Iprevious INTE INTL PULSE(0 \{previous\} 3.6n 50p 50p 2.25n 1)\n"
    append source "Iinject INTE INTL PULSE(0 \{inject\} 13.6n 50p 50p 2.25n 1)\n"
    if {![regsub -line {^\.ends\s*$} $text "$source.ends" text]} {
        error "no .ends in $slice"
    }
    set out [open $path w]
    puts -nonewline $out $text
    close $out
}

# INTEGRATOR DIFFERENCE
# Frame 1's integrators, late less early, read where the comparator's clock
# rises through half the supply, which is where the comparator takes them.
# ngspice echoes the difference in microvolts, so that it keeps its digits.
# The DAC sinks until RST rises, so a fixed read time would move the weights.
# With decision set, the run goes on to the WIN_E rise after frame 1 and
# also returns frame 1's decision as the counter takes it.
proc params::difference {parameters {decision 0}} {
    variable probe
    variable stop
    set commands [search::restart $parameters]
    set end [expr {$decision ? "25n" : $stop}]
    lappend commands "save v(xslice.inte) v(xslice.intl) v($probe) v(vdrive) v(count_q)" \
        "tran $search::tstep $end 0 $search::tstep" \
        "let half = v(vdrive)\[0\] / 2" \
        "meas tran late find v(xslice.intl) when v($probe)=\$&half rise=1 from=15n" \
        "meas tran early find v(xslice.inte) when v($probe)=\$&half rise=1 from=15n" \
        "let difference = (late - early) * 1e6"
    if {$decision} {
        lappend commands "meas tran q1 find v(count_q) at=24.8n" \
            "let decided = q1 gt half" \
            "echo \"difference \$&difference decision \$&decided\""
    } else {
        lappend commands "echo \"difference \$&difference decision none\""
    }
    lappend commands "destroy all"
    set output [search::send $commands]
    foreach line $output {
        if {[regexp {^difference (\S+) decision (\S+)$} $line -> difference decided]
            && [string is double -strict $difference]} {
            if {$decision && $decided ni {0 1}} {
                break
            }
            return [list [expr {$difference * 1e-6}] $decided]
        }
    }
    error "no integrator difference in the output of ngspice"
}

# Zero input at the mid code in normal mode, the state every block run starts from
proc params::base {} {
    variable mid_code
    dict create code $mid_code test_en 0 pulses 0 vtest 0.0 level 0.0 level_late 0.0
}

# Integrator runs at zero input, at a level in each window and on VTEST, and
# with each trim bit of the mid code turned over. Cases name the runs wanted
# beyond the zero-input one.
proc params::integrator {{cases {early late test_zero test_level bits}}} {
    variable level
    variable mid_code
    set base [base]
    set changes [dict create early [list level $level] late [list level_late $level] \
                     test_zero [list test_en 1] test_level [list test_en 1 vtest $level]]
    for {set bit 0} {$bit < 6} {incr bit} {
        dict set changes bit$bit [list code [expr {$mid_code ^ (1 << $bit)}]]
    }

    set runs [dict create zero [lindex [difference $base] 0]]
    foreach case $cases {
        set names [expr {$case eq "bits" ? {bit0 bit1 bit2 bit3 bit4 bit5} : [list $case]}]
        foreach name $names {
            if {![dict exists $changes $name]} {
                error "unknown integrator case '$name'"
            }
            dict set runs $name [lindex [difference [dict merge $base [dict get $changes $name]]] 0]
        }
    }
    return $runs
}

# COMPARATOR TRIP
# Charge moved between the integrator nodes in frame 1 is bisected on frame
# 1's decision, with the capacitors in place, so that the comparator's
# kickback onto them counts as it does in the slice. Near its trip the
# comparator leans against its previous decision, so frame 0 is driven to a
# 1 and then to a 0, and the trip is midway between the two thresholds. Each
# threshold is the integrator difference midway between the last runs on
# either side. DOUT is high when the late node is the higher.
proc params::comparator {} {
    variable inject_span
    variable inject_steps
    set after_one [threshold $inject_span 0.0 [expr {$inject_span / 2}] $inject_steps]

    # The second threshold lies within a few millivolts of the first
    set after_zero [threshold [expr {-$inject_span}] [dict get $after_one inject] \
                        [expr {$inject_span / 8}] [expr {$inject_steps - 2}]]
    set after_one [dict get $after_one difference]
    set after_zero [dict get $after_zero difference]
    dict create trip [expr {($after_one + $after_zero) / 2}] after_one $after_one after_zero $after_zero
}

# Bisects the charge moved in frame 1 after the given charge in frame 0, and
# returns the injected current and the integrator difference at the trip.
proc params::threshold {previous centre half_span steps} {
    set low [expr {$centre - $half_span}]
    set high [expr {$centre + $half_span}]
    set below ""
    set above ""
    for {set i 0} {$i < $steps} {incr i} {
        set inject [expr {($low + $high) / 2}]
        set parameters [dict merge [base] [dict create inject $inject previous $previous]]
        lassign [difference $parameters 1] difference decided
        if {$decided} {
            set high $inject
            set above $difference
        } else {
            set low $inject
            set below $difference
        }
    }
    if {$below eq "" || $above eq ""} {
        error "the comparator trip lies beyond [format %.3g $centre] +- [format %.3g $half_span] A of injected current"
    }
    dict create inject [expr {($low + $high) / 2}] difference [expr {($below + $above) / 2}]
}

# MODEL PARAMETERS
# Gains are integrator volts per volt, everything else is referred to a level
# in the early window on VDET. A parameter whose runs were not taken is left
# at a neutral value (unit gains, no offset), which the bench that skipped it
# says it does not use.
proc params::derive {runs {trip ""}} {
    variable level
    variable mid_code
    set zero [dict get $runs zero]
    set gain_early [expr {($zero - [dict get $runs early]) / $level}]
    if {$gain_early <= 0} {
        error "early window gain [format %.3g $gain_early] is not positive"
    }
    set result [dict create gain_early $gain_early gain_late $gain_early path_test 1.0 \
                    offset 0.0 mode_shift 0.0]
    if {[dict exists $runs late]} {
        dict set result gain_late [expr {([dict get $runs late] - $zero) / $level}]
        if {[dict get $result gain_late] <= 0} {
            error "late window gain [format %.3g [dict get $result gain_late]] is not positive"
        }
    }
    if {[dict exists $runs test_zero]} {
        set test_zero [dict get $runs test_zero]
        dict set result mode_shift [expr {($test_zero - $zero) / $gain_early}]
        if {[dict exists $runs test_level]} {
            dict set result path_test [expr {($test_zero - [dict get $runs test_level]) / $level / $gain_early}]
        }
    }
    if {$trip ne ""} {
        dict set result offset [expr {($zero - $trip) / $gain_early}]
    }
    for {set bit 0} {$bit < 6} {incr bit} {
        set weight 0.0
        if {[dict exists $runs bit$bit]} {
            set sign [expr {($mid_code >> $bit) & 1 ? -1.0 : 1.0}]
            set weight [expr {$sign * ([dict get $runs bit$bit] - $zero) / $gain_early}]
        }
        dict set result weight$bit $weight
    }
    return $result
}

# TRIM STEPS
# Trip points of codes 0 to 63 in order. Steps are signed in the direction
# of the whole range, so a step against it is negative. The LSB is the mean
# step, and the half-span the smaller reach from code 32.
proc params::trim_steps {trips} {
    if {[llength $trips] != 64} {
        error "[llength $trips] trip points, 64 expected"
    }
    set direction [expr {[lindex $trips 63] > [lindex $trips 0] ? 1.0 : -1.0}]
    set steps {}
    for {set code 1} {$code < 64} {incr code} {
        lappend steps [expr {$direction * ([lindex $trips $code] - [lindex $trips [expr {$code - 1}]])}]
    }
    set lsb [expr {$direction * ([lindex $trips 63] - [lindex $trips 0]) / 63.0}]
    set mid [lindex $trips 32]
    dict create lsb $lsb \
        largest [tcl::mathfunc::max {*}$steps] \
        smallest [tcl::mathfunc::min {*}$steps] \
        step_31_32 [expr {[lindex $steps 31] / $lsb}] \
        half_span [expr {min(abs([lindex $trips 0] - $mid), abs([lindex $trips 63] - $mid))}]
}

proc params::write {path parameters} {
    set out [open $path w]
    dict for {name value} $parameters {
        puts $out [format "%s %.9g" $name $value]
    }
    close $out
}

# The block runs in two sessions. The first takes the integrator runs on the
# slice as it is, the second the comparator trip with the current source.
proc params::measure {deck_files dir {cases {early late test_zero test_level bits}} {comparator 1}} {
    variable probe
    dict with deck_files {}
    set probe [clock_probe $netlist]

    set deck [file join $dir params.sp]
    search::write_deck $deck $header $netlist $slice $cells $fixture $vdd
    search::open_session $dir $deck
    set runs [integrator $cases]
    search::close_session
    if {!$comparator} {
        return [dict create runs $runs comparator {} parameters [derive $runs]]
    }

    set injected_dir [file join $dir comparator]
    file mkdir $injected_dir
    set injected [file join $injected_dir whaslice_injected.spice]
    injected_slice $slice $injected
    set deck [file join $injected_dir comparator.sp]
    search::write_deck $deck $header $netlist $injected $cells $fixture $vdd
    search::open_session $injected_dir $deck
    set comparator [comparator]
    search::close_session

    dict create runs $runs comparator $comparator \
        parameters [derive $runs [dict get $comparator trip]]
}
