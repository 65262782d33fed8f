source [file join [file dirname [info script]] corner.tcl]

proc rundeck {deck corner seed {overrides {}}} {
    set name [file rootname [file tail $deck]]
    set dir [file join build bench [join [list $name $corner $seed {*}[string map {= ""} $overrides]] _]]
    file mkdir $dir

    set in [open $deck]
    set lines [split [read $in] \n]
    close $in

    set out [open [file join $dir run.sp] w]
    puts $out [lindex $lines 0]
    puts $out [corner::header $corner $seed]
    puts $out ".include [corner::cell_library]"
    foreach netlist [lsort [glob -nocomplain build/xschem/*.spice spice/whaslice_core.spice]] {
        puts $out ".include [file normalize $netlist]"
    }
    set body [string map [list {$ROOT} [pwd]] [join [lrange $lines 1 end] \n]]

    # Later .param lines win in ngspice, so overrides go in front of .end.
    set params [lmap setting $overrides {string cat ".param " $setting}]
    if {[llength $params]} {
        set body [regsub -line {^\.end\s*$} $body "[join $params \n]\n.end"]
    }
    puts $out $body
    close $out

    corner::spiceinit $dir

    cd $dir
    set status [catch {exec ngspice -b run.sp > run.log 2>@1} message]
    set log [open run.log]
    set text [read $log]
    close $log
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)} $line] || [string match "decoded bits:*" $line]} {
            puts $line
        }
    }
    if {$status || [regexp -line {^Error|no such vector|failed} $text]} {
        puts stderr "ngspice failed on $deck at $corner, see $dir/run.log"
        exit 1
    }
}

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh tester/rundeck.tcl DECK CORNER ?SEED? ?NAME=VALUE ...?"
    exit 2
}
lassign $argv deck corner seed
if {$seed eq ""} { set seed 0 }
if {[catch {corner::get $corner} message]} {
    puts stderr $message
    exit 2
}
rundeck $deck $corner $seed [lrange $argv 3 end]
