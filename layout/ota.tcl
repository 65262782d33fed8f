# Cascoded NMOS transconductor, drawn as cell ota. The input pair is a
# cross-coupled quad inside a substrate ring, the tail runs along the VSS rail,
# the PMOS mirror and its cascodes sit in one n-well under the VDD rail, and the
# two MIM capacitors stand to the right of the transistors.

namespace eval ota {
    # The cell is drawn 200 um away from the origin, where the kit's
    # generators paint, and moved back at the end.
    variable offset 200
}

proc ota::rect {layer x1 y1 x2 y2} {
    variable offset
    draw::rect $layer [expr {$x1 + $offset}] [expr {$y1 + $offset}] \
        [expr {$x2 + $offset}] [expr {$y2 + $offset}]
}

proc ota::device {type x y params} {
    variable offset
    draw::device $type [expr {$x + $offset}] [expr {$y + $offset}] $params
}

proc ota::via1 {x y} {
    variable offset
    draw::via1 [expr {$x + $offset}] [expr {$y + $offset}]
}

proc ota::via2 {x y} {
    variable offset
    draw::via2 [expr {$x + $offset}] [expr {$y + $offset}]
}

proc ota::via3 {x y} {
    variable offset
    draw::via3 [expr {$x + $offset}] [expr {$y + $offset}]
}

# Via1 with its long enclosure across, for gate bars next to the
# source and drain strips.
proc ota::via1bar {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Strip to metal3
proc ota::stack {x y} {
    via1 $x $y
    via2 $x $y
}

# Substrate or well tie: diffusion, contacts and local interconnect, with
# metal1 contacts unless metal is 0
proc ota::tap {type x1 y1 x2 y2 {metal 1}} {
    rect ${type}diff $x1 $y1 $x2 $y2
    rect ${type}diffcont [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect locali [expr {$x1 + 0.02}] [expr {$y1 + 0.02}] [expr {$x2 - 0.02}] [expr {$y2 - 0.02}]
    if {$metal} {
        rect viali [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    }
}

proc ota::hline {layer x1 x2 y half} {
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc ota::vline {layer x y1 y2 half} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# One quad row at centre y: eight 8 um fingers, the left half's gates on
# gates 1 to 4 and the right half's on 5 to 8, with even strips on tail.
# Each half's gate pads alternate top and bottom and are joined by a metal1
# loop round its outer side. The end dummies have gate, source and drain on
# VSS through the ring. Tracks are {net strips offset} triples.
proc ota::quad_row {x y tracks} {
    device nfet_01v8 $x $y {w 8 l 0.18 nf 8 guard 0}
    foreach side {-1 1} {
        device nfet_01v8 [expr {$x + 3.0 * $side}] [expr {$y + 0.155}] \
            {w 8 l 0.18 nf 1 guard 0 topc 1 botc 0}
        set inner [expr {$x + 2.65 * $side}]
        set outer [expr {$x + 3.75 * $side}]
        rect metal1 [expr {min($inner, $outer)}] [expr {$y - 4.0}] [expr {max($inner, $outer)}] [expr {$y + 4.39}]

        set loop [expr {$x + 2.35 * $side}]
        set top_end [expr {$x + ($side < 0 ? -0.095 : 0.575)}]
        set bottom_end [expr {$x + ($side < 0 ? -0.575 : 0.095)}]
        rect metal1 [expr {$loop - 0.13}] [expr {$y - 4.39}] [expr {$loop + 0.13}] [expr {$y + 4.39}]
        rect metal1 [expr {min($loop, $top_end) - 0.13}] [expr {$y + 4.16}] [expr {max($loop, $top_end) + 0.13}] [expr {$y + 4.39}]
        rect metal1 [expr {min($loop, $bottom_end) - 0.13}] [expr {$y - 4.39}] [expr {max($loop, $bottom_end) + 0.13}] [expr {$y - 4.16}]
    }

    # source and drain tracks on metal3, run out to the right
    foreach {net strips dy} $tracks {
        foreach strip $strips {
            stack [expr {$x + ($strip - 4) * 0.48}] [expr {$y + $dy}]
        }
    }
}

proc ota {} {
    load ota
    tech unlock *
    box -300um -300um 300um 300um
    erase *
    erase labels
    select clear

    set width 37.0
    set height 56.8

    # RAILS
    ota::rect metal1 0 0 $width 1.2
    ota::tap psub 0.3 0.3 [expr {$width - 0.3}] 0.9
    ota::rect metal1 0 [expr {$height - 1.2}] $width $height
    ota::rect nwell 2.6 40.4 13.4 $height
    ota::tap nsub 3.0 55.9 13.0 56.5
    ota::tap nsub 2.85 41.0 3.3 56.5 0
    ota::tap nsub 12.7 41.0 13.15 56.5 0

    # TAIL
    # XM10 as one 18-finger device, sources down to the rail, drains on a
    # metal2 track, gates joined by a bar over the top contacts.
    ota::device nfet_01v8 15.755 7.155 {w 10 l 1 nf 18 guard 0 topc 1 botc 0}
    for {set i 0} {$i <= 18} {incr i} {
        set xs [expr {4.145 + 1.29 * $i}]
        if {$i % 2 == 0} {
            ota::rect metal1 [expr {$xs - 0.115}] 1.0 [expr {$xs + 0.115}] 2.1
        } else {
            ota::via1 $xs 11.0
        }
    }
    ota::hline metal2 5.435 29.355 11.0 0.15
    ota::rect metal1 4.31 12.16 27.2 12.39
    ota::via1bar 4.79 12.275
    ota::hline metal2 0.13 4.79 12.275 0.13

    # XM9 beside the tail, drain tied to its gate
    ota::device nfet_01v8 30.5 10.0 {w 0.42 l 2 nf 1 guard 0 topc 1 botc 0}
    ota::via1 29.355 9.845
    ota::vline metal2 29.355 9.845 11.0 0.13
    ota::rect metal1 31.48 10.215 31.775 10.445
    ota::rect metal1 31.515 9.685 31.775 10.445
    ota::via1 31.645 9.845
    ota::via2 31.645 9.845
    ota::via3 31.645 9.845
    ota::rect metal3 31.345 9.545 31.945 10.145
    ota::rect metal4 31.415 9.615 31.875 13.4

    # SUBSTRATE RING
    ota::tap psub 2.7 0.3 3.3 32.95
    ota::rect metal1 2.65 0 3.35 33.15
    ota::tap psub 10.7 12.8 11.3 32.95
    ota::rect metal1 10.65 12.6 11.35 33.15
    ota::tap psub 2.7 12.8 11.3 13.4
    ota::rect metal1 2.65 12.6 11.35 13.6
    ota::tap psub 2.7 32.35 11.3 32.95
    ota::rect metal1 2.65 32.15 11.35 33.15

    # PAIR QUAD
    # XM1 (INM) at lower left and upper right, XM2 (INP) at upper left and
    # lower right, so each drain has one half in each row and column.
    ota::quad_row 7.0 18.2 {tail {0 2 4 6 8} -2.0 d1 {1 3} 0.0 d2 {5 7} 2.0}
    ota::quad_row 7.0 27.6 {tail {0 2 4 6 8} -2.0 d2 {1 3} 0.0 d1 {5 7} 2.0}
    foreach {y x_end} {16.2 11.8 18.2 12.5 20.2 13.2 25.6 11.8 27.6 13.2 29.6 12.5} {
        ota::hline metal3 5.08 $x_end $y 0.2
        ota::via2 $x_end $y
    }
    ota::vline metal2 11.8 11.0 25.6 0.15
    ota::vline metal2 12.5 18.2 34.8 0.15
    ota::vline metal2 13.2 20.2 38.8 0.15

    # PAIR GATES
    # Left loops go straight to the pins. The right loops meet them through
    # the gap between the rows, INM on metal2 and INP on metal3.
    ota::via1 4.65 19.2
    ota::hline metal2 0.15 4.65 19.2 0.15
    ota::via1 4.65 26.6
    ota::hline metal2 0.15 4.65 26.6 0.15
    ota::via1 9.35 21.2
    ota::vline metal2 9.35 21.2 23.0 0.13
    ota::via2 9.35 23.0
    ota::hline metal3 1.0 9.35 23.0 0.17
    ota::vline metal3 1.0 23.0 26.6 0.17
    ota::via2 1.0 26.6
    ota::via1 9.35 24.6
    ota::vline metal2 9.35 23.6 24.6 0.13
    ota::hline metal2 1.9 9.35 23.6 0.15
    ota::vline metal2 1.9 19.2 23.6 0.15

    # CASCODES
    # XM3 and XM4 side by side, each gate pair joined by a loop on its left
    foreach {x source_y drain} {7.0 34.8 O 9.6 38.8 mi} {
        ota::device nfet_01v8 $x 36.8 {w 6 l 0.25 nf 2 guard 0}
        set loop [expr {$x - 1.0}]
        ota::rect metal1 [expr {$loop - 0.13}] 33.41 [expr {$loop + 0.13}] 40.19
        ota::rect metal1 [expr {$loop - 0.13}] 39.96 [expr {$x + 0.415}] 40.19
        ota::rect metal1 [expr {$loop - 0.13}] 33.41 [expr {$x - 0.125}] 33.64
        ota::via1 $loop 37.6
        ota::via1 [expr {$x - 0.54}] $source_y
        ota::via1 [expr {$x + 0.54}] $source_y
        ota::stack $x 36.8
    }
    ota::hline metal2 6.46 12.5 34.8 0.15
    ota::hline metal2 9.06 13.2 38.8 0.15

    # VCN
    ota::hline metal2 0.15 11.9 37.6 0.15
    ota::via2 11.9 37.6
    ota::via3 11.9 37.6
    ota::rect metal3 11.6 37.3 12.2 37.9
    ota::rect metal4 11.67 32.9 16.0 37.83

    # CAPACITORS
    # CVCN: bottom plate to the tail's source strips below, top plate to XM9
    # and the cascode gates. CVPC: bottom plate up to the VDD rail.
    ota::device cap_mim_m3_1 25.6 23.1 {w 20 l 20}
    ota::rect metal3 15.0 11.4 27.6 12.95
    for {set i 10} {$i <= 18} {incr i 2} {
        ota::stack [expr {4.145 + 1.29 * $i}] 11.6
    }
    ota::device cap_mim_m3_1 23.0 48.2 {w 14 l 14}
    ota::rect metal3 15.07 55.3 30.93 56.6
    for {set x 16.0} {$x < 30.5} {set x [expr {$x + 1.0}]} {
        ota::stack $x 56.2
    }

    # PMOS CASCODES
    # XM8 (O) left and XM7 (mi) right, sources on the upper track, drains on
    # the lower one, gates on one VPC bar
    foreach {x drain} {5.5 O 10.5 mi} {
        ota::device pfet_01v8_lvt $x 44.32 {w 7 l 0.6 nf 4 guard 0 topc 0 botc 1}
        foreach strip {0 2 4} {
            ota::via1 [expr {$x + ($strip - 2) * 0.89}] 46.5
        }
        foreach strip {1 3} {
            ota::via1 [expr {$x + ($strip - 2) * 0.89}] 42.5
        }
        ota::hline metal2 [expr {$x - 1.78}] [expr {$x + 1.78}] 46.5 0.15
    }
    ota::rect metal1 2.44 40.565 13.16 40.795
    ota::via1bar 2.6 40.68
    ota::hline metal2 0.13 2.6 40.68 0.13
    ota::via1bar 13.0 40.68
    ota::via2 13.0 40.68
    ota::via3 13.0 40.68
    ota::rect metal3 12.7 40.38 13.3 40.98
    ota::rect metal4 12.77 40.45 15.7 42.0

    # MIRROR
    # XM6 above XM8 and XM5 above XM7, sources up to the rail
    foreach x {5.5 10.5} {
        ota::device pfet_01v8_lvt $x 51.82 {w 6 l 0.35 nf 2 guard 0 topc 0 botc 1}
        foreach xs [list [expr {$x - 0.64}] [expr {$x + 0.64}]] {
            ota::rect metal1 [expr {$xs - 0.115}] 54.9 [expr {$xs + 0.115}] 55.7
        }
        ota::via1 $x 50.0
        ota::vline metal2 $x 46.5 50.0 0.13
    }
    ota::rect metal1 4.96 48.565 11.04 48.795

    # O AND MI
    ota::hline metal2 0.15 7.0 42.5 0.15
    ota::via2 7.0 42.5
    ota::vline metal3 7.0 36.8 42.5 0.17
    ota::hline metal2 9.61 11.39 42.5 0.15
    ota::via2 9.61 42.5
    ota::vline metal3 9.6 36.8 48.68 0.17
    ota::via2 9.6 48.68
    ota::via1bar 9.6 48.68

    # PINS
    box -300um -300um 300um 300um
    select area
    move w [format %.3fum $::ota::offset]
    move s [format %.3fum $::ota::offset]
    select clear
    box 0um [format %.3fum [expr {$height - 1.2}]] 0.5um [format %.3fum $height]
    label VDD w metal1
    port make 1
    box 0um 0um 0.5um 1.2um
    label VSS w metal1
    port make 2
    set index 3
    foreach {net y} {INP 26.6 INM 19.2 O 42.5 VBN 12.275 VPC 40.68 VCN 37.6} {
        draw::pin $net metal2 0 [expr {$y - 0.15}] 0.44 [expr {$y + 0.15}] $index
        incr index
    }

    # The capacitor generator leaves its own outline on the cell.
    box 0um 0um [format %.3fum $width] [format %.3fum $height]
    property FIXED_BBOX [box values]
    select top cell
    return [list $width $height]
}
