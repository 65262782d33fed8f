# Top cell of the drawn core. Blocks are stacked with their left edges on
# one line: comparator at the bottom, then the capacitors, the window
# switches and the transconductor. Every signal runs in a channel to their
# left, one metal3 column a net, with a metal2 stub into each block pin.
# Supplies run in two metal3 straps to their right.
#
# Run from build/layout: magic -dnull -noconsole -rcfile <kit magicrc> ../../layout/whaslice_core.tcl

set here [file dirname [file normalize [info script]]]
foreach block {draw caps comparator ota winsw} {
    source [file join $here $block.tcl]
}

namespace eval core {
    variable um 200.0
    variable ports {VDD VSS INP VREP VRST WIN_E WIN_L STROBE RST INTE INTL DOUT VBN VPC VCN}
    variable column_nets {VREP INP VBN VPC VCN O VRST RST WIN_L WIN_E INTL INTE STROBE DOUT}
    variable pitch 0.9
    variable channel 14.0
    variable gap 2.4

    # Block instances bottom to top: cell, instance, {block pin net ...}
    variable stack {
        comparator xcmp {STROBE STROBE INP INTL INM INTE OUT DOUT}
        caps       xcap {INTE INTE}
        winsw      xsw  {O O WIN_E WIN_E WIN_L WIN_L RST RST VRST VRST INTE INTE INTL INTL}
        ota        xota {INP INP INM VREP O O VBN VBN VPC VPC VCN VCN}
    }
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
    foreach {cell instance pins} $stack {
        lassign [core::cell_size $cell] width height
        set base($cell) $y
        set size($cell) [list $width $height]
        set widest [expr {max($widest, $width)}]
        foreach {pin net} $pins {
            lassign [core::label_span $cell $pin] low high
            lappend reach($net) [list $cell [expr {$y + ($low + $high) / 2.0}]]
        }
        if {$cell ne "caps"} {
            set rail(VSS,$cell) [core::label_span $cell VSS]
            set rail(VDD,$cell) [core::label_span $cell VDD]
        }
        set y [expr {$y + $height + $::core::gap}]
    }
    set top [expr {$y - $::core::gap}]
    lassign [core::label_span caps INTL] low high
    set intl_y [expr {$base(caps) + ($low + $high) / 2.0}]

    # A stale whaslice_core.mag keeps its instances through erase.
    load whaslice_core
    tech unlock *
    select top cell
    select area
    delete
    erase *
    erase labels
    foreach {cell instance pins} $stack {
        box [format %.3fum $channel] [format %.3fum $base($cell)] \
            [format %.3fum $channel] [format %.3fum $base($cell)]
        getcell $cell
        identify $instance

        # getcell may offset a cell whose drawing is not at its origin
        select cell $instance
        lassign [box values] x1 y1
        move e [expr {round($channel * $::core::um) - $x1}]i
        move n [expr {round($base($cell) * $::core::um) - $y1}]i
        select clear
    }

    # CHANNEL
    # A metal3 column a net from the bottom edge up to its highest pin.
    foreach net $::core::column_nets {
        set x [core::column_x $net]
        set high 0.5
        foreach point $reach($net) {
            lassign $point cell py
            set high [expr {max($high, $py)}]
            if {$cell eq "caps"} {
                draw::via3 $x $py
                draw::rect metal4 [expr {$x - 0.23}] [expr {$py - 0.3}] [expr {$channel + 0.6}] [expr {$py + 0.3}]
            } else {
                draw::via2 $x $py
                draw::rect metal2 $x [expr {$py - 0.14}] [expr {$channel + 0.44}] [expr {$py + 0.14}]
            }
        }
        draw::rect metal3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] [expr {$high + 0.17}]
    }

    # LATE CAPACITOR PIN
    # INTL leaves the array on its right and comes back over its top.
    lassign $size(caps) caps_width caps_height
    set py $intl_y
    set right [expr {$channel + $caps_width + 1.5}]
    set over [expr {$base(caps) + $caps_height + 1.0}]
    set x [core::column_x INTL]
    draw::rect metal4 [expr {$channel + $caps_width - 0.6}] [expr {$py - 0.3}] [expr {$right + 0.3}] [expr {$py + 0.3}]
    draw::rect metal4 [expr {$right - 0.3}] [expr {$py - 0.3}] [expr {$right + 0.3}] [expr {$over + 0.3}]
    draw::rect metal4 [expr {$x - 0.23}] [expr {$over - 0.3}] [expr {$right + 0.3}] [expr {$over + 0.3}]
    draw::via3 $x $over

    # SUPPLY STRAPS
    set vss_x [expr {$channel + $widest + 1.5}]
    set vdd_x [expr {$vss_x + 3.5}]
    draw::rect metal3 $vss_x 0 [expr {$vss_x + 2.0}] $top
    draw::rect metal3 $vdd_x 0 [expr {$vdd_x + 2.0}] $top
    foreach {cell instance pins} $stack {
        if {$cell eq "caps"} continue
        lassign $size($cell) width height
        foreach net {VSS VDD} strap [list $vss_x $vdd_x] {
            lassign $rail($net,$cell) low high
            set low [expr {$base($cell) + $low}]
            set high [expr {$base($cell) + $high}]
            draw::rect metal1 [expr {$channel + $width - 0.5}] $low [expr {$strap + 2.0}] $high
            draw::rect metal2 $strap $low [expr {$strap + 2.0}] $high
            draw::rect via1 [expr {$strap + 0.1}] [expr {$low + 0.1}] [expr {$strap + 1.9}] [expr {$high - 0.1}]
            draw::rect via2 [expr {$strap + 0.1}] [expr {$low + 0.1}] [expr {$strap + 1.9}] [expr {$high - 0.1}]
        }
    }

    # The capacitors' bottom plates join the VSS strap on metal3.
    draw::rect metal3 [expr {$channel + $caps_width / 2.0}] $base(caps) [expr {$vss_x + 2.0}] [expr {$base(caps) + 0.5}]

    # PORTS
    set index 1
    foreach net $::core::ports {
        switch $net {
            VSS {draw::pin VSS metal3 $vss_x 0 [expr {$vss_x + 2.0}] 0.5 $index}
            VDD {draw::pin VDD metal3 $vdd_x 0 [expr {$vdd_x + 2.0}] 0.5 $index}
            default {
                set x [core::column_x $net]
                draw::pin $net metal3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.5 $index
            }
        }
        incr index
    }

    # Probed inner net
    set x [core::column_x O]
    box [format %.3fum [expr {$x - 0.15}]] 0.5um [format %.3fum [expr {$x + 0.15}]] 1.0um
    label O c metal3

    select top cell
    save whaslice_core
    gds write whaslice_core
}
