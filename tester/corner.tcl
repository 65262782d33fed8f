namespace eval corner {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable table {
        tt      {process tt vdd 1.8 temp 27  res nom  cap nom}
        ss_cold {process ss vdd 1.7 temp -40 res high cap high}
        ff_hot  {process ff vdd 1.9 temp 85  res low  cap low}
    }

    # Crossings that the ranges allow but the sign-off corners do not hold
    variable crossings {
        ss_cold_1v9     {process ss vdd 1.9 temp -40 res high cap high}
        ff_hot_1v7      {process ff vdd 1.7 temp 85  res low  cap low}
        ss_cold_rc_low  {process ss vdd 1.7 temp -40 res low  cap low}
        ff_hot_rc_high  {process ff vdd 1.9 temp 85  res high cap high}
    }
}

proc corner::names {} {
    variable table
    dict keys $table
}

# The process letters alone name the corner that carries them.
proc corner::get {name} {
    variable table
    variable crossings
    set aliases {ss ss_cold ff ff_hot}
    if {[dict exists $aliases $name]} {
        set name [dict get $aliases $name]
    }
    set known [dict merge $table $crossings]
    if {![dict exists $known $name]} {
        error "unknown corner '$name', expected one of: [join [names] {, }], or a crossing: [join [dict keys $crossings] {, }]"
    }
    dict set entry name $name
    dict merge [dict get $known $name] $entry
}

# The kit's standard cells, which the tester fixture uses as clock drivers
proc corner::cell_library {} {
    file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice
}

# Every run folder gets the kit's compatibility mode and one thread
proc corner::spiceinit {dir} {
    set init [open [file join $dir .spiceinit] w]
    puts $init "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $init
}

# The combined library's sections as plain includes, because a .lib call
# costs about 12 s of parsing per run.
proc corner::header {name {seed 0}} {
    set c [get $name]
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set process [dict get $c process]
    set res [dict get $c res]
    set cap [dict get $c cap]
    set mismatch [expr {$seed > 0 ? 1 : 0}]
    set rescap [expr {$res eq "nom" ? "res_typical__cap_typical" : "res_${res}__cap_${cap}"}]

    lappend lines "* models at [dict get $c name], seed $seed"
    lappend lines ".param MC_MM_SWITCH=$mismatch" ".param MC_PR_SWITCH=0"
    lappend lines ".param corner_factor=1" ".param process_mc_factor=1" ".param mismatch_factor=1"
    foreach f [list parameters_fet_$process parameters_res_$res parameters_cap_$cap \
                   models_global models_fet models_bjt models_diodes models_resistors models_capacitors] {
        lappend lines ".include $kit/continuous/$f.spice"
    }
    lappend lines ".include $kit/corners/$process.spice"
    lappend lines ".include $kit/corners/$process/specialized_cells.spice"
    lappend lines ".include $kit/rescap/$rescap.spice"
    lappend lines ".include $kit/rescap/${rescap}__lin.spice"
    if {$seed > 0} {
        lappend lines ".option seed=$seed"
    }
    lappend lines ".temp [dict get $c temp]" ".param vdd=[dict get $c vdd]"
    join $lines \n
}

# Models, netlist and run folder of a script's run, from its positional
# arguments (corner, tt by default, and seed, 0 by default). Under signoff the
# harness supplies the header, the cell netlist, the folder, the corner and
# the seed; by hand the header is written into the folder, by default
# BASE/CORNER_SEED, and the netlist is the schematic one. A header that sets
# no supply gets the harness's, as vdd.
proc corner::files {positional dir netlist base} {
    lassign $positional corner seed
    if {$corner eq ""} { set corner tt }
    if {$seed eq ""} { set seed 0 }
    set vdd ""
    set by_hand [expr {![info exists ::env(SIGNOFF_HEADER)]}]
    if {$by_hand} {
        if {$dir eq ""} {
            set dir [file join $base ${corner}_$seed]
        }
        set header [file join $dir header.spice]
        set text [header $corner $seed]
        if {$netlist eq ""} {
            variable root
            set netlist [file join $root build spice cells.spice]
        }
    } else {
        set header $::env(SIGNOFF_HEADER)
        set netlist $::env(SIGNOFF_NETLIST)
        set dir $::env(SIGNOFF_DIR)
        if {[info exists ::env(SIGNOFF_CORNER)]} { set corner $::env(SIGNOFF_CORNER) }
        if {[info exists ::env(SIGNOFF_SEED)]} { set seed $::env(SIGNOFF_SEED) }
        set in [open $header]
        set text [read $in]
        close $in
        if {![regexp -nocase -line {^\s*\.param\s.*\mvdd\s*=} $text] && [info exists ::env(SIGNOFF_VDD)]} {
            set vdd $::env(SIGNOFF_VDD)
        }
    }
    file mkdir $dir
    if {$by_hand} {
        set out [open $header w]
        puts $out $text
        close $out
    }
    dict create corner $corner seed $seed header $header netlist $netlist dir $dir vdd $vdd
}

if {[info exists argv0] && [file tail $argv0] eq "corner.tcl"} {
    lassign $argv name seed
    if {$name eq ""} {
        puts stderr "usage: tclsh tester/corner.tcl CORNER ?SEED?"
        exit 2
    }
    if {$seed eq ""} { set seed 0 }
    if {[catch {corner::header $name $seed} text]} {
        puts stderr $text
        exit 1
    }
    puts $text
}
