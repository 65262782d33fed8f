source [file join [file dirname [info script]] corner.tcl]

namespace eval search {
    variable lsb 0.30e-3
    variable lsb_max 0.60e-3    ;# largest tester-unit LSB over the corners and seeds
    variable resolution 20e-6
    variable strobes 8
    variable codes 64
    variable mid_code 32
    variable extensions 3

    # The bench's own records, the normal-mode trips, are no tester's step:
    # they count 4 strobes, which show the alternation near the trip as well
    # as 8 do, in 6 frames instead of 10.
    variable record_strobes 4
    variable record_phases {normal drift_*}

    # ngspice session
    variable channel ""
    variable dir ""
    variable log ""
    variable step_log ""
    variable steps {}
    variable tstep 100p
    variable pulse_step 20p
    variable ticks ""
    variable options {}
}

# FIGURES
# One line a figure, as sign-off reads them
proc search::figure {name value} {
    puts [format "%s = %s" $name $value]
}

proc search::millivolts {value} {
    format %.4f [expr {$value * 1e3}]
}

# COUNT FILE

# A count file reads, line by line:
#   frames N
#   decisions D1 ... DN   (each 0 or 1)
#   ones K
proc search::read_count {path {frames ""}} {
    if {![file exists $path]} {
        error "count file $path is missing"
    }
    set in [open $path]
    set text [read $in]
    close $in
    if {[string trim $text] eq ""} {
        error "count file $path is empty"
    }

    set lines {}
    foreach line [split [string trim $text] \n] {
        lappend lines [string trim $line]
    }
    if {[llength $lines] != 3} {
        error "count file $path is truncated or garbled: expected 3 lines (frames, decisions, ones), found [llength $lines]"
    }
    lassign $lines frame_line decision_line ones_line

    if {![regexp {^frames\s+([0-9]+)$} $frame_line -> count] || $count == 0} {
        error "count file $path is garbled: bad frames line '$frame_line'"
    }
    if {![regexp {^decisions((\s+[01])+)$} $decision_line -> list]} {
        error "count file $path is garbled: bad decisions line '$decision_line'"
    }
    if {![regexp {^ones\s+([0-9]+)$} $ones_line -> ones]} {
        error "count file $path is garbled: bad ones line '$ones_line'"
    }
    set decisions [string trim $list]
    if {[llength $decisions] != $count} {
        error "count file $path is truncated: $count frames announced, [llength $decisions] decisions found"
    }
    if {$frames ne "" && $count != $frames} {
        error "count file $path holds $count frames, $frames expected"
    }
    if {[tcl::mathop::+ {*}$decisions] != $ones} {
        error "count file $path is garbled: ones $ones does not match its decisions"
    }
    dict create frames [expr {$count}] decisions $decisions ones [expr {$ones}]
}

# PRBS7, x^7 + x^6 + 1 from the all-ones seed, one bit a frame from frame 0
proc search::prbs7 {count} {
    set state 0x7f
    set bits {}
    for {set i 0} {$i < $count} {incr i} {
        set bit [expr {(($state >> 6) ^ ($state >> 5)) & 1}]
        set state [expr {(($state << 1) | $bit) & 0x7f}]
        lappend bits $bit
    }
    return $bits
}

# SEARCH

# The measure command is called as {*}$measure PHASE MODE CODE LEVEL, with
# MODE test or normal and LEVEL in volts, and returns the number of ones out
# of the strobes that strobes_for gives for PHASE.
proc search::strobes_for {phase} {
    variable strobes
    variable record_strobes
    variable record_phases
    foreach pattern $record_phases {
        if {[string match $pattern $phase]} {
            return $record_strobes
        }
    }
    return $strobes
}

proc search::majority {ones strobes} {
    expr {2 * $ones > $strobes ? 1 : (2 * $ones < $strobes ? 0 : "half")}
}

# One count, as its majority
proc search::classify {measure phase mode code level} {
    majority [{*}$measure $phase $mode $code $level] [strobes_for $phase]
}

proc search::sar {measure} {
    variable codes
    set code 0
    for {set bit [expr {int(log($codes) / log(2)) - 1}]} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]

        # Mostly ones at zero level means the late side still wins, so the
        # null lies at a higher code.
        if {[classify $measure sar test $trial 0.0] eq "1"} {
            set code $trial
        }
    }
    return $code
}

# Halvings that bring a bracket of this width to the resolution
proc search::halvings {width} {
    variable resolution
    expr {max(0, int(ceil(log($width / $resolution) / log(2) - 1e-9)))}
}

# Bisects the level between low (mostly ones) and high (mostly zeros). When
# every count falls on one side, the trip point lies beyond the bracket, so the
# bracket moves by its own width, at most extensions times. Near its trip the
# comparator alternates frame to frame and counts half over a band of levels;
# the bisection stops at the first half count, or with refine goes on to the
# band's centre.
proc search::bisect {measure phase mode code centre half_width {refine 0}} {
    variable extensions
    set width [expr {2.0 * $half_width}]
    set low [expr {$centre - $half_width}]
    set high [expr {$centre + $half_width}]
    set count [expr {max(1, [halvings $width])}]
    set highest_one ""
    set lowest_zero ""

    set last none
    for {set moves 0} {1} {incr moves} {
        set moved_low 0
        set moved_high 0
        for {set i 0} {$i < $count} {incr i} {
            set level [expr {($low + $high) / 2.0}]
            switch -- [classify $measure $phase $mode $code $level] {
                1 { set low $level; set moved_low 1; set highest_one $level }
                0 { set high $level; set moved_high 1; set lowest_zero $level }
                half {
                    set result [dict create trip $level pinned none moves $moves \
                                    low $low high $high half $level \
                                    highest_one $highest_one lowest_zero $lowest_zero]
                    if {$refine} {
                        return [refine $measure $phase $mode $code $result]
                    }
                    return $result
                }
            }
        }

        set pinned none
        if {!$moved_low} { set pinned low }
        if {!$moved_high} { set pinned high }

        # Pinned back towards the edge just left: the trip sits on that edge
        if {$pinned eq "high" && $last eq "low"} {
            return [dict create trip $high pinned none moves $moves low $low high $high]
        }
        if {$pinned eq "low" && $last eq "high"} {
            return [dict create trip $low pinned none moves $moves low $low high $high]
        }

        if {$pinned eq "none"} {
            return [dict create trip [expr {($low + $high) / 2.0}] pinned none moves $moves \
                        low $low high $high]
        }
        if {$moves == $extensions} {
            set edge [expr {$pinned eq "low" ? $low : $high}]
            return [dict create trip $edge pinned $pinned moves $moves low $low high $high]
        }
        if {$pinned eq "low"} {
            set high $low
            set low [expr {$high - $width}]
        } else {
            set low $high
            set high [expr {$low + $width}]
        }
        set last $pinned
    }
}

# Bisects one edge of the band between a level inside it and one outside,
# where the counts read want: 1 below the band, 0 above it. An end that was
# never read may lie inside the band, so where no count reads want such an
# end is measured, and the bracket moves out by its own width, at most
# extensions times, until it does.
proc search::edge {measure phase mode code inside outside want read} {
    variable extensions
    set width [expr {$outside - $inside}]
    for {set moves 0} {1} {incr moves} {
        set end $outside
        set seen 0
        for {set i [halvings [expr {abs($width)}]]} {$i > 0} {incr i -1} {
            set level [expr {($inside + $outside) / 2.0}]
            if {[classify $measure $phase $mode $code $level] eq $want} {
                set outside $level
                set seen 1
            } else {
                set inside $level
            }
        }
        if {!$seen && ($read || [classify $measure $phase $mode $code $end] eq $want)} {
            set seen 1
        }

        if {$seen} {
            return [list [expr {($inside + $outside) / 2.0}] 0]
        }
        if {$moves == $extensions} {
            return [list $end 1]
        }
        set inside $end
        set outside [expr {$end + $width}]
        set read 0
    }
}

# Takes a bisection stopped at its first half count on to the band's centre,
# the mean of its two edges. Each edge is bisected from the half level to the
# nearest level read outside the band, or else to the end of the bracket held
# at that count.
proc search::refine {measure phase mode code result} {
    set half [dict get $result half]
    foreach {side want read} {low 1 highest_one high 0 lowest_zero} {
        if {[dict get $result $read] ne ""} {
            set outside($side) [dict get $result $read]
            set known($side) 1
        } else {
            set outside($side) [dict get $result $side]
            set known($side) 0
        }
    }
    lassign [edge $measure $phase $mode $code $half $outside(low) 1 $known(low)] lower lower_pinned
    lassign [edge $measure $phase $mode $code $half $outside(high) 0 $known(high)] upper upper_pinned
    if {$lower_pinned} {
        dict set result pinned low
    }
    if {$upper_pinned} {
        dict set result pinned high
    }
    dict set result band_low $lower
    dict set result band_high $upper
    dict set result trip [expr {($lower + $upper) / 2.0}]
}

# Width of the bracket that still holds a band centre, 0 once refined or
# where no count read half
proc search::unrefined {result} {
    if {[dict exists $result half] && ![dict exists $result band_low]} {
        return [expr {[dict get $result high] - [dict get $result low]}]
    }
    return 0.0
}

# Least and greatest magnitude that a bisection's trip may take
proc search::magnitudes {result} {
    if {[unrefined $result] > 0} {
        set low [dict get $result low]
        set high [dict get $result high]
    } else {
        set low [dict get $result trip]
        set high $low
    }
    if {$low <= 0 && $high >= 0} {
        return [list 0.0 [expr {max(-$low, $high)}]]
    }
    lsort -real [list [expr {abs($low)}] [expr {abs($high)}]]
}

proc search::overlap {first second} {
    lassign [magnitudes $first] first_least first_greatest
    lassign [magnitudes $second] second_least second_greatest
    expr {$first_least <= $second_greatest && $second_least <= $first_greatest}
}

# Keeps the first code unless the second has a strictly smaller |trip|.
proc search::pick {first first_trip second second_trip} {
    if {$second ne "" && abs($second_trip) < abs($first_trip)} {
        return [list $second $second_trip]
    }
    list $first $first_trip
}

# Records names the bench's own measurements after the pick: before (the
# untrimmed trip) and normal (the normal-mode trip at the code kept). The
# production steps alone, with no records, give the code.
proc search::trim {measure {records {before normal}}} {
    variable lsb
    variable lsb_max
    variable resolution
    variable codes
    variable mid_code
    set warnings {}

    # SAR ON THE CODE
    # The SAR code is the highest whose count is mostly ones at zero level, so
    # its trip lies between 0 and 1 LSB and the next code's between -1 and 0.
    set code_sar [sar $measure]

    # TRIP AT THE SAR CODE AND ITS NEIGHBOUR
    # Both brackets reach one largest LSB from the SAR trip, because the
    # tester-unit LSB spreads by half over the corners and a bracket move
    # costs a whole bisection.
    set reach [expr {0.5 * $lsb_max + $resolution}]
    set at_sar [bisect $measure sar_code test $code_sar [expr {$reach - 2 * $resolution}] $reach]
    set trip_sar [dict get $at_sar trip]
    set neighbour [expr {$trip_sar > 0 ? $code_sar + 1 : $code_sar - 1}]
    if {$neighbour >= 0 && $neighbour < $codes} {
        set at_neighbour [bisect $measure neighbour test $neighbour \
                              [expr {$trip_sar - ($neighbour - $code_sar) * ($reach - 2 * $resolution)}] $reach]
    } else {
        lappend warnings "code $code_sar is at the end of the trim range"
        set at_neighbour {pinned none}
        set neighbour ""
    }

    # PICK FROM THE TEST-MODE TRIPS
    # The code kept is the one of smaller test-mode magnitude, the SAR code on
    # a tie. A bisection stopped at its first half count holds its band centre
    # within the bracket of that count. Only while the two codes' magnitudes
    # overlap is the wider bracket refined to its band centre, then the other.
    if {$neighbour ne ""} {
        while {[overlap $at_sar $at_neighbour]
               && [unrefined $at_sar] + [unrefined $at_neighbour] > 0} {
            if {[unrefined $at_sar] >= [unrefined $at_neighbour]} {
                set at_sar [refine $measure sar_code test $code_sar $at_sar]
            } else {
                set at_neighbour [refine $measure neighbour test $neighbour $at_neighbour]
            }
        }
        set trip_neighbour [dict get $at_neighbour trip]
    } else {
        set trip_neighbour ""
    }
    set trip_sar [dict get $at_sar trip]
    lassign [pick $code_sar $trip_sar $neighbour $trip_neighbour] code trip_test

    # UNTRIMMED TRIP
    # The step between the two codes just measured is this part's LSB, which
    # moves with corner and seed, so the mid-scale bracket is built from it.
    set step $lsb
    if {$trip_neighbour ne "" && abs($trip_sar - $trip_neighbour) > 0.25 * $lsb} {
        set step [expr {abs($trip_sar - $trip_neighbour)}]
    }
    set checked [list "trip at code $code_sar" $at_sar "trip at code $neighbour" $at_neighbour]
    set offset_before ""
    if {"before" in $records} {
        if {$code_sar == $mid_code} {
            set before $at_sar
        } else {
            set before [bisect $measure before test $mid_code \
                            [expr {$trip_sar + ($code_sar - $mid_code) * $step}] $step]
        }
        set offset_before [dict get $before trip]
        lappend checked "untrimmed trip" $before
    }

    # NORMAL-MODE TRIP AT THE CODE KEPT
    # A record of the bench, not a tester's step
    set trip_normal ""
    set offset_after ""
    if {"normal" in $records} {
        set normal [bisect $measure normal normal $code $trip_test $lsb 1]
        set trip_normal [dict get $normal trip]
        set offset_after [expr {abs($trip_normal)}]
        lappend checked "normal-mode trip" $normal
    }

    set pinned {}
    foreach {name result} $checked {
        if {[dict get $result pinned] ne "none"} {
            lappend pinned "$name lies beyond its bracket and its last move"
        }
    }

    dict create code $code code_sar $code_sar neighbour $neighbour \
        offset_before $offset_before \
        trip_sar $trip_sar trip_neighbour $trip_neighbour \
        trip_test $trip_test trip_normal $trip_normal offset_after $offset_after \
        lsb_measured $step warnings $warnings pinned $pinned
}

# OFFSET AWAY FROM THE TRIM CONDITIONS
# The normal-mode trip at the code kept, measured again at each supply end and
# each temperature end, everything else as trimmed. The setter is called as
# {*}$setter NAME VALUE with NAME vdd or temp, and puts the nominal value back
# after each condition. These trips stop at their first half count, so they
# hold to the bracket of that count, about 0.1 mV, which a drift of several
# tenths needs no better. The brackets are centred on the normal-mode trip as
# trimmed, or on the test-mode one where the search made no such record.
proc search::drift {measure setter result nominal} {
    variable lsb
    set code [dict get $result code]
    set centre [dict get $result trip_normal]
    if {$centre eq ""} {
        set centre [dict get $result trip_test]
    }
    set trips [dict create]
    foreach {condition name value} {1v7 vdd 1.7 1v9 vdd 1.9 m40c temp -40 85c temp 85} {
        {*}$setter $name $value
        set at [bisect $measure drift_$condition normal $code $centre $lsb]
        {*}$setter $name [dict get $nominal $name]
        if {[dict get $at pinned] ne "none"} {
            error "the normal-mode trip at $condition lies beyond its bracket and its last move"
        }
        dict set trips $condition [dict get $at trip]
    }
    return $trips
}

# DECK

proc search::write_deck {path header netlist slice cells fixture {vdd ""}} {
    foreach file [list $header $netlist $slice $cells $fixture] {
        if {![file readable $file]} {
            error "cannot read $file"
        }
    }
    set out [open $path w]
    puts $out "whaslice trim search"
    puts $out ".include [file normalize $header]"
    if {$vdd ne ""} {
        puts $out ".param vdd=$vdd"
    }
    puts $out ".include [file normalize $slice]"
    puts $out ".include [file normalize $cells]"
    puts $out ".include [file normalize $fixture]"

    # The netlist comes after the fixture, so that .param lines in it win
    puts $out ".include [file normalize $netlist]"
    puts $out ".save v(count_q) v(vdrive)"
    puts $out ".end"
    close $out
}

# NGSPICE SESSION

proc search::cpu {} {
    variable channel
    variable ticks
    if {$ticks eq ""} {
        set ticks [exec getconf CLK_TCK]
    }
    set in [open /proc/[pid $channel]/stat]
    set stat [read $in]
    close $in

    # Fields after the command name, which may hold spaces
    set fields [split [string range $stat [expr {[string last ")" $stat] + 2}] end]]
    expr {([lindex $fields 11] + [lindex $fields 12]) / double($ticks)}
}

proc search::open_session {run_dir deck} {
    variable channel
    variable dir
    variable log
    variable step_log
    variable steps
    variable options
    set dir [file normalize $run_dir]
    set steps {}
    set options {}

    corner::spiceinit $dir

    set log [open [file join $dir ngspice.log] w]
    set step_log [open [file join $dir steps.log] w]
    puts $step_log [format "%-5s %-10s %-7s %5s %10s %5s %8s" step phase mode code level_mv ones cpu_s]
    set here [pwd]
    cd $dir
    set channel [open |[list ngspice -p [file tail $deck] 2>@1] r+]
    cd $here
    fconfigure $channel -buffering line
    send {}
}

# Sends commands and reads ngspice's output up to a marker, failing on any
# error that ngspice reports.
proc search::send {commands} {
    variable channel
    variable log
    variable dir
    set marker "@@[clock clicks]"
    foreach command $commands {
        puts $channel $command
    }
    puts $channel "echo $marker"

    set output {}
    while {1} {
        if {[gets $channel line] < 0} {
            error "ngspice ended unexpectedly, see [file join $dir ngspice.log]"
        }
        puts $log $line
        if {$line eq $marker} {
            break
        }
        lappend output $line
    }
    flush $log
    foreach line $output {
        if {[regexp -nocase {\merror\M|aborted|too small|singular|no such vector|failed!} $line]} {
            error "ngspice failed: $line, see [file join $dir ngspice.log]"
        }
    }
    return $output
}

proc search::close_session {} {
    variable channel
    variable log
    variable step_log
    if {$channel eq ""} {
        return
    }
    close $step_log
    puts $channel quit
    flush $channel
    while {[gets $channel line] >= 0} {
        puts $log $line
    }
    set status [catch {close $channel} message]
    set channel ""
    close $log
    if {$status} {
        error "ngspice exited with an error: $message"
    }
}

# Commands that set the parameters and restart the circuit. A reset puts the
# deck's .temp back, so the session's options are set again after it.
proc search::restart {parameters} {
    variable options
    set commands {}
    dict for {name value} $parameters {
        lappend commands "alterparam $name=$value"
    }
    lappend commands reset
    dict for {name value} $options {
        lappend commands "option $name=$value"
    }
    return $commands
}

# Runs frames 0 to last+1 and reads DOUT as the counter takes it, at the WIN_E
# rise that follows each of frames 1 to last.
proc search::run_frames {parameters last tmax} {
    variable dir
    variable tstep
    set count_file [file join $dir count.txt]
    file delete $count_file

    set commands [restart $parameters]
    set stop [expr {(4.0 + 10.0 * ($last + 1) + 1.0) * 1e-9}]
    lappend commands "tran $tstep $stop 0 $tmax"
    lappend commands "meas tran vsupply find v(vdrive) at=1n"

    # Q is read 0.8 ns after each counter clock
    set names {}
    for {set frame 1} {$frame <= $last} {incr frame} {
        set at [expr {(4.0 + 10.0 * ($frame + 1) + 0.8) * 1e-9}]
        lappend commands "meas tran q$frame find v(count_q) at=$at"
        lappend commands "let d$frame = q$frame gt vsupply/2"
        lappend names "\$&d$frame"
    }
    lappend commands "let ones = [join [lmap name $names {string range $name 2 end}] +]"
    lappend commands "echo \"frames $last\" > count.txt"
    lappend commands "echo \"decisions [join $names]\" >> count.txt"
    lappend commands "echo \"ones \$&ones\" >> count.txt"
    lappend commands "destroy all"
    send $commands
    read_count $count_file $last
}

# Supply or temperature of the running session. An alterparam holds across
# resets, but a reset puts the deck's .temp back, so the temperature is set
# again after each one.
proc search::spice_condition {name value} {
    variable options
    switch -- $name {
        vdd { send [list "alterparam vdd=$value"] }
        temp { dict set options temp $value }
        default { error "unknown condition '$name'" }
    }
}

# One count of the search's strobes, written to the step log
proc search::spice_measure {phase mode code level} {
    variable steps
    variable step_log
    variable tstep
    set test_en [expr {$mode eq "test" ? 1 : 0}]
    set parameters [dict create code $code test_en $test_en pulses 0 \
                        vtest [expr {$test_en ? $level : 0.0}] \
                        level [expr {$test_en ? 0.0 : $level}]]
    set start [cpu]
    set count [run_frames $parameters [strobes_for $phase] $tstep]
    set cpu [expr {[cpu] - $start}]
    set ones [dict get $count ones]
    lappend steps [dict create phase $phase mode $mode code $code level $level ones $ones cpu $cpu]
    puts $step_log [format "%-5d %-10s %-7s %5d %10.4f %5d %8.2f" \
                        [llength $steps] $phase $mode $code [expr {$level * 1e3}] $ones $cpu]
    flush $step_log
    return $ones
}

# The 64-frame pattern in normal mode at 1 mV pulses; returns the errors
proc search::spice_decode {code {frames 64}} {
    variable tstep
    variable pulse_step
    set tmax [expr {min([scale $tstep], [scale $pulse_step])}]
    set parameters [dict create code $code test_en 0 pulses 1 amp 1m vtest 0.0 level 0.0]
    set start [cpu]
    set count [run_frames $parameters $frames $tmax]
    set expected [lrange [prbs7 [expr {$frames + 1}]] 1 end]
    set errors 0
    foreach got [dict get $count decisions] want $expected {
        if {$got != $want} {
            incr errors
        }
    }
    dict create bit_errors $errors decisions [dict get $count decisions] \
        expected $expected cpu [expr {[cpu] - $start}]
}

# Delay from the late window's close at its pin to DOUT, at code, for the
# pulses of the pattern (1 mV unless given): bit 1 in frame 6 and bit 0 in frame 7, as the
# decision deck reads them. A DOUT that never switches fails its measure.
proc search::spice_decision {code {amplitude 1m}} {
    variable dir
    variable tstep
    variable pulse_step
    set tmax [expr {min([scale $tstep], [scale $pulse_step])}]
    set file [file join $dir decision.txt]
    file delete $file

    set commands [restart [dict create code $code test_en 0 pulses 1 amp $amplitude vtest 0.0 level 0.0]]
    lappend commands "save v(count_q) v(vdrive) v(dout) v(win_l) v(vdd)" \
        "tran $tstep 82n 0 $tmax" \
        "let half = v(vdd)\[0\] / 2" \
        "meas tran late_rise when v(dout)=\$&half rise=1 from=66n" \
        "meas tran late_close_6 when v(win_l)=\$&half fall=1 from=65n" \
        "meas tran early_fall when v(dout)=\$&half fall=1 from=76n" \
        "meas tran late_close_7 when v(win_l)=\$&half fall=1 from=75n" \
        "let bit1 = (late_rise - late_close_6) * 1e9" \
        "let bit0 = (early_fall - late_close_7) * 1e9" \
        "echo \"bit1 \$&bit1\" > decision.txt" \
        "echo \"bit0 \$&bit0\" >> decision.txt" \
        "destroy all"
    send $commands

    set in [open $file]
    set text [read $in]
    close $in
    if {![regexp -line {^bit1 (\S+)$} $text -> bit1] || ![regexp -line {^bit0 (\S+)$} $text -> bit0]
        || ![string is double -strict $bit1] || ![string is double -strict $bit0]} {
        error "unreadable decision file $file"
    }
    dict create delay_bit1 $bit1 delay_bit0 $bit0 delay [expr {max($bit1, $bit0)}]
}

# SPICE scale suffixes for the few that the steps use
proc search::scale {value} {
    if {[regexp {^([-+0-9.eE]+)([fpnum]?)$} $value -> number suffix]} {
        set factor [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3} $suffix]
        return [expr {$number * $factor}]
    }
    error "cannot read the value '$value'"
}
