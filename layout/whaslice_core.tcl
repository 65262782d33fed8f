# Top cell of the drawn core. Blocks are stacked with their left edges on
# one line: comparator at the bottom, then the capacitors, the window
# switches and the transconductor, upside down so that its output faces the
# switches. Every signal runs in a channel to their left, one metal3 column a
# net, with a metal2 stub into each block pin. Supplies run in two metal3
# straps to their right.
#
# Run from build/layout: magic -dnull -noconsole -rcfile <kit magicrc> ../../layout/whaslice_core.tcl

set here [file dirname [file normalize [info script]]]
foreach block {draw caps comparator ota winsw} {
    source [file join $here $block.tcl]
}

namespace eval core {
    variable um 200.0
    variable ports {VDD VSS INP VREP VRST WIN_E WIN_L STROBE RST INTE INTL DOUT VBN VPC VCN}
    variable column_nets {WIN_L SHIELD3 WIN_E SHIELD4 RST SHIELD5 STROBE SHIELD6 DOUT
                          INP VREP VRST VBN VPC VCN O SHIELD0 INTE SHIELD1 INTL SHIELD2}
    variable pitch 0.9
    variable channel 21.2
    variable gap 2.4

    # The transconductor's ports leave at the top edge, the others at the bottom.
    variable top_ports {INP VREP VBN VPC VCN}

    # Block instances bottom to top: cell, instance, flipped, {block pin net ...}
    variable stack {
        comparator xcmp 0 {STROBE STROBE INP INTL INM INTE OUT DOUT}
        caps       xcap 0 {INTE INTE INTL INTL}
        winsw      xsw  0 {O O WIN_E WIN_E WIN_L WIN_L RST RST VRST VRST INTE INTE INTL INTL}
        ota        xota 1 {INP INP INM VREP O O VBN VBN VPC VPC VCN VCN}
    }
}

# Label y range in the placed block, read upside down when flipped
proc core::placed_span {cell name base height flipped} {
    lassign [label_span $cell $name] low high
    if {$flipped} {
        lassign [list [expr {$height - $high}] [expr {$height - $low}]] low high
    }
    return [list [expr {$base + $low}] [expr {$base + $high}]]
}

# Label centre y and y range of pin NAME in CELL, in um
# A label that findlabel misses leaves the box where it was, so the box is
# parked off the cell first.
proc core::label_span {cell name} {
    variable um
    load $cell
    select top cell
    box -1000um -1000um -999um -999um
    findlabel $name
    lassign [box values] x1 y1 x2 y2
    if {$y1 < -100 * $um} {
        error "no label $name in cell $cell"
    }
    return [list [expr {$y1 / $um}] [expr {$y2 / $um}]]
}

proc core::cell_size {cell} {
    variable um
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    return [list [expr {$x2 / $um}] [expr {$y2 / $um}]]
}

proc core::column_x {net} {
    variable column_nets
    variable pitch
    return [expr {1.0 + $pitch * [lsearch -exact $column_nets $net]}]
}

proc whaslice_core {} {
    variable ::core::stack
    set channel $::core::channel

    # BLOCKS
    caps::draw
    comparator
    save comparator
    ota
    save ota
    winsw
    save winsw

    # Sizes and pins are read back from the saved cells.
    set y 0.0
    set widest 0.0
    foreach {cell instance flipped pins} $stack {
        lassign [core::cell_size $cell] width height
        set base($cell) $y
        set size($cell) [list $width $height]
        set widest [expr {max($widest, $width)}]
        foreach {pin net} $pins {
            lassign [core::placed_span $cell $pin $y $height $flipped] low high
            lappend reach($net) [list $cell [expr {($low + $high) / 2.0}]]
        }
        if {$cell ne "caps"} {
            foreach net {VSS VDD} {
                set rail($net,$cell) [core::placed_span $cell $net $y $height $flipped]
            }
        }
        set y [expr {$y + $height + $::core::gap}]
    }
    set top [expr {$y - $::core::gap}]

    # A stale whaslice_core.mag keeps its instances through erase.
    load whaslice_core
    tech unlock *
    select top cell
    select area
    delete
    erase *
    erase labels
    foreach {cell instance flipped pins} $stack {
        box [format %.3fum $channel] [format %.3fum $base($cell)] \
            [format %.3fum $channel] [format %.3fum $base($cell)]
        getcell $cell
        identify $instance

        # getcell may offset a cell whose drawing is not at its origin
        select cell $instance
        lassign [box values] x1 y1
        move e [expr {round($channel * $::core::um) - $x1}]i
        move n [expr {round($base($cell) * $::core::um) - $y1}]i
        if {$flipped} {
            upsidedown
        }
        select clear
    }

    # CHANNEL
    # A metal3 column a net between its pins, and on to the top or bottom
    # edge for a port. VSS shields flank the integrator columns, so that no
    # clock or signal column couples to one integrator more than to the other,
    # and stand between the clock columns, whose edges overlap in time.
    foreach net $::core::column_nets {
        if {[string match SHIELD* $net]} continue
        set x [core::column_x $net]
        set low $top
        set high 0.0
        foreach point $reach($net) {
            lassign $point cell py
            set low [expr {min($low, $py)}]
            set high [expr {max($high, $py)}]
            if {$cell eq "caps"} {
                draw::via3 $x $py
                draw::rect metal4 [expr {$x - 0.23}] [expr {$py - 0.3}] [expr {$channel + 0.6}] [expr {$py + 0.3}]
            } else {
                draw::via2 $x $py
                draw::rect metal2 $x [expr {$py - 0.14}] [expr {$channel + 0.44}] [expr {$py + 0.14}]
            }
        }
        if {$net in $::core::top_ports} {
            set high $top
        } elseif {$net in $::core::ports} {
            set low 0.0
        }
        draw::rect metal3 [expr {$x - 0.15}] [expr {$low - 0.17}] [expr {$x + 0.15}] [expr {$high + 0.17}]
        set column_top($net) $high
    }
    foreach net $::core::column_nets {
        if {![string match SHIELD* $net]} continue
        set x [core::column_x $net]
        set index [lsearch -exact $::core::column_nets $net]
        set shield_top 0.0
        foreach neighbour [lrange $::core::column_nets [expr {$index - 1}] [expr {$index + 1}]] {
            if {[info exists column_top($neighbour)]} {
                set shield_top [expr {max($shield_top, $column_top($neighbour) + 1.0)}]
            }
        }
        draw::rect metal3 [expr {$x - 0.15}] 0.3 [expr {$x + 0.15}] $shield_top
        draw::via1 $x 0.6
        draw::via2 $x 0.6
    }

    # The comparator's VSS rail runs under the channel to the shields.
    draw::rect metal1 [expr {[core::column_x SHIELD3] - 0.3}] 0 [expr {$channel + 0.5}] 1.2

    # SUPPLY STRAPS
    set vss_x [expr {$channel + $widest + 1.5}]
    set vdd_x [expr {$vss_x + 3.5}]
    draw::rect metal3 $vss_x 0 [expr {$vss_x + 2.0}] $top
    draw::rect metal3 $vdd_x 0 [expr {$vdd_x + 2.0}] $top
    foreach {cell instance flipped pins} $stack {
        if {$cell eq "caps"} continue
        lassign $size($cell) width height
        foreach net {VSS VDD} strap [list $vss_x $vdd_x] {
            lassign $rail($net,$cell) low high
            draw::rect metal1 [expr {$channel + $width - 0.5}] $low [expr {$strap + 2.0}] $high
            draw::rect metal2 $strap $low [expr {$strap + 2.0}] $high
            draw::rect via1 [expr {$strap + 0.1}] [expr {$low + 0.1}] [expr {$strap + 1.9}] [expr {$high - 0.1}]
            draw::rect via2 [expr {$strap + 0.1}] [expr {$low + 0.1}] [expr {$strap + 1.9}] [expr {$high - 0.1}]
        }
    }

    # The capacitors' bottom plates join the VSS strap on metal3.
    lassign $size(caps) caps_width caps_height
    draw::rect metal3 [expr {$channel + $caps_width / 2.0}] $base(caps) [expr {$vss_x + 2.0}] [expr {$base(caps) + 0.5}]

    # PORTS
    set index 1
    foreach net $::core::ports {
        switch $net {
            VSS {draw::pin VSS metal3 $vss_x 0 [expr {$vss_x + 2.0}] 0.5 $index}
            VDD {draw::pin VDD metal3 $vdd_x 0 [expr {$vdd_x + 2.0}] 0.5 $index}
            default {
                set x [core::column_x $net]
                if {$net in $::core::top_ports} {
                    draw::pin $net metal3 [expr {$x - 0.15}] [expr {$top - 0.5}] [expr {$x + 0.15}] $top $index
                } else {
                    draw::pin $net metal3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.5 $index
                }
            }
        }
        incr index
    }

    # Probed inner net
    set x [core::column_x O]
    set y [lindex $reach(O) 0 1]
    box {*}[lmap value [list [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]] {format %.3fum $value}]
    label O c metal3

    select top cell
    save whaslice_core
    gds write whaslice_core
}
