set sources {
    counter_tb {tb/counter_tb.sv rtl/whaslice_counter.sv model/whaslice_model.sv}
    reset_tb {tb/reset_tb.sv rtl/whaslice_counter.sv}
}
set counts {
    model_offset_plus 1
    model_offset_minus 2
}

if {[info exists env(SIGNOFF_DIR)]} {
    set dir $env(SIGNOFF_DIR)
} else {
    set dir build/logic
}
file mkdir $dir

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

# Runs one simulation into its log and returns the log's lines.
proc simulate {dir bench run arguments} {
    set log [file join $dir $run.log]
    if {[catch {exec vvp -n [file join $dir $bench.vvp] {*}$arguments > $log 2>@1}]} {
        fail "$bench failed, see $log"
    }
    set in [open $log]
    set lines [split [read $in] \n]
    close $in
    return $lines
}

proc figure {lines name log} {
    set values [lsearch -all -inline -regexp $lines "^$name = \\d+\$"]
    if {[llength $values] != 1} {
        fail "$log gives [llength $values] lines of $name, expected one"
    }
    return [lindex [split [lindex $values 0]] end]
}

# COMPILE
dict for {bench files} $sources {
    if {[catch {exec iverilog -g2012 -o [file join $dir $bench.vvp] {*}$files 2>@1} message]} {
        fail "iverilog failed on $bench:\n$message"
    }
}

# COUNTS AROUND THE MODEL
set failures 0
set checks 0
dict for {case seed} $counts {
    set lines [simulate $dir counter_tb $case [list +params=tests/cases/$case.txt +seed=$seed]]
    foreach line [lsearch -all -inline -glob $lines "failed: *"] {
        puts "$case $line"
    }
    incr failures [figure $lines failures [file join $dir $case.log]]
    incr checks [figure $lines checks [file join $dir $case.log]]
}
puts "checks = $checks"
puts "failures = $failures"

# RESET
set lines [simulate $dir reset_tb reset_tb {}]
foreach line [lsearch -all -inline -glob $lines "unknown: *"] {
    puts $line
}
puts "reset_samples = [figure $lines reset_samples [file join $dir reset_tb.log]]"
puts "unknown_outputs = [figure $lines unknown_outputs [file join $dir reset_tb.log]]"
