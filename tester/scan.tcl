source [file join [file dirname [file normalize [info script]]] search.tcl]

namespace eval scan {
    variable max_levels 1001
}

# A range reads FIRST:LAST:STEP in volts, with the suffixes m and u allowed
# (-8m:8m:0.25m). Returns the three values and the number of levels.
proc scan::range {text} {
    variable max_levels
    set fields [split $text :]
    if {[llength $fields] != 3} {
        error "VTEST range '$text' must read FIRST:LAST:STEP, for example -8m:8m:0.25m"
    }
    set values {}
    foreach field $fields {
        if {[catch {search::scale [string trim $field]} value]} {
            error "VTEST range '$text' holds '$field', which is not a level"
        }
        lappend values $value
    }
    lassign $values first last step
    if {$step <= 0} {
        error "VTEST range '$text' needs a positive step"
    }
    if {$last < $first} {
        error "VTEST range '$text' ends below its start"
    }
    set levels [expr {int(floor(($last - $first) / $step + 1e-6)) + 1}]
    if {$levels > $max_levels} {
        error "VTEST range '$text' gives $levels levels, more than $max_levels"
    }
    list $first $last $step $levels
}

proc scan::seed {text} {
    if {$text eq ""} {
        error "the scan needs a mismatch seed (SEED=N), which also seeds the model's noise"
    }
    if {![string is integer -strict $text] || $text < 0} {
        error "seed '$text' is not a whole number"
    }
    return $text
}

# Reads the count lines of the scan testbench, one for each level.
proc scan::counts {output levels} {
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^count (\S+) (\S+)$} $line -> level count]} {
            if {![string is double -strict $level] || ![string is integer -strict $count]
                || $count < 0 || $count > 256} {
                error "unreadable count line '$line'"
            }
            lappend result $level $count
        }
    }
    if {[llength $result] != 2 * $levels} {
        error "the scan read [expr {[llength $result] / 2}] counts, $levels expected"
    }
    return $result
}

if {[info exists argv0] && [file tail $argv0] eq "scan.tcl"} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set corner tt
    set seed ""
    set vtest ""
    set netlist ""
    for {set i 0} {$i < [llength $argv]} {incr i} {
        switch -- [lindex $argv $i] {
            -seed { set seed [lindex $argv [incr i]] }
            -vtest { set vtest [lindex $argv [incr i]] }
            -corner { set corner [lindex $argv [incr i]] }
            -netlist { set netlist [lindex $argv [incr i]] }
            default {
                puts stderr "usage: tclsh tester/scan.tcl -seed N -vtest FIRST:LAST:STEP ?-corner C? ?-netlist FILE?"
                exit 2
            }
        }
    }
    if {[catch {
        set seed [scan::seed $seed]
        lassign [scan::range $vtest] first last step levels
        corner::get $corner
    } message]} {
        puts stderr "scan: $message"
        exit 2
    }

    # PARAMETERS
    # Measured once for each corner and seed by the model's block runs
    set dir [file join $root build model ${corner}_$seed]
    set parameters [file join $dir params.txt]
    if {![file exists $parameters]} {
        set command [list tclsh [file join $root model bench.tcl] -params -dir $dir]
        if {$netlist ne ""} {
            lappend command -netlist $netlist
        }
        if {[catch {exec {*}$command $corner $seed >@stdout 2>@stderr}]} {
            puts stderr "scan: the model's block runs failed"
            exit 1
        }
    }

    # 256-STROBE COUNTS
    set vvp [file join $dir scan.vvp]
    set status [catch {
        exec iverilog -g2012 -o $vvp [file join $root model whaslice_model.sv] \
            [file join $root rtl whaslice_counter.sv] [file join $root tb scan_tb.sv] 2>@1
        set output [exec vvp -n $vvp +params=$parameters +seed=$seed \
                        +first=$first +step=$step +levels=$levels 2>@1]
        if {[regexp -line {^(FATAL|ERROR)} $output]} {
            error $output
        }
        scan::counts $output $levels
    } counts]
    if {$status} {
        puts stderr "scan: $counts"
        exit 1
    }
    set out [open [file join $dir scan.txt] w]
    puts "vtest_mv count"
    foreach {level count} $counts {
        set line [format "%8.3f %4d" [expr {$level * 1e3}] $count]
        puts $line
        puts $out $line
    }
    close $out
}
