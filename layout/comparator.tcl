# StrongARM comparator with SR latch and strobe buffer, drawn as cell comparator.
# Every terminal has its own column: a metal2 stub runs from the device to the
# metal3 track of its net, so no two stubs share an x position.

namespace eval comparator {
    variable terms
}

proc comparator::rect {layer x1 y1 x2 y2} {
    box {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3fum $value}]
    paint $layer
}

proc comparator::via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc comparator::via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc comparator::terminal {net x y} {
    variable terms
    if {$net ne "VSS" && $net ne "VDD"} {
        via1 $x $y
    }
    lappend terms($net) [list $x $y]
}

# Rows: n and p are the plain NMOS and PMOS rows, qb and qt the bottom and top
# rows of the input quad. Source left, drain right, gate column left of source.
proc comparator::device {row type w l x source gate drain} {
    switch $row {
        n  {set bottom 1.6; set top [expr {$bottom + $w}]; set oy [expr {$bottom + $w / 2.0 + 0.155}]
            set gy [expr {$top + 0.275}]; set contacts {topc 1 botc 0}}
        qt {set bottom 10.0; set top [expr {$bottom + $w}]; set oy [expr {$bottom + $w / 2.0 + 0.155}]
            set gy [expr {$top + 0.275}]; set contacts {topc 1 botc 0}}
        qb {set bottom 5.4; set top [expr {$bottom + $w}]; set oy [expr {$bottom + $w / 2.0 - 0.155}]
            set gy [expr {$bottom - 0.275}]; set contacts {topc 0 botc 1}}
        p  {set top 16.3; set bottom [expr {$top - $w}]; set oy [expr {$bottom + $w / 2.0 - 0.18}]
            set gy [expr {$bottom - 0.32}]; set contacts {topc 0 botc 1}}
    }
    # The generator always paints at the origin, which is kept empty.
    set params [dict merge [sky130::sky130_fd_pr__${type}_defaults] \
        [list w $w l $l nf 1 guard 0] $contacts]
    sky130::sky130_fd_pr__${type}_draw $params
    box -1um -3um 1um 3um
    select area
    move e [format %.3fum $x]
    move n [format %.3fum $oy]
    select clear

    set xs [expr {$x - $l / 2.0 - 0.145}]
    set xd [expr {$x + $l / 2.0 + 0.145}]
    set xg [expr {$xs - 0.44}]
    set ym [expr {($bottom + $top) / 2.0}]

    # gate jog to its own column
    rect metal1 [expr {$xg - 0.13}] [expr {$gy - 0.115}] $x [expr {$gy + 0.115}]
    terminal $gate $xg $gy

    switch $source {
        VSS {rect metal1 [expr {$xs - 0.115}] 1.2 [expr {$xs + 0.115}] $bottom}
        VDD {rect metal1 [expr {$xs - 0.115}] $top [expr {$xs + 0.115}] 17.0}
        default {terminal $source $xs $ym}
    }
    terminal $drain $xd $ym
}

# A row of minimum-length devices left to right from x, one
# {w source gate drain} group each; returns the x after the last.
proc comparator::row {row type x devices} {
    foreach {w source gate drain} $devices {
        set x [expr {$x + 0.79 + 0.3}]
        device $row $type $w 0.15 $x $source $gate $drain
        set x [expr {$x + 0.365}]
    }
    return $x
}

proc comparator {} {
    array unset ::comparator::terms
    load comparator
    tech unlock *

    # A stale comparator.mag in the working folder is cleared first.
    select top cell
    erase *
    erase labels

    # TRACKS
    # Quad nets have a low track under the quad and a main one above its bottom row.
    # The tracks of the two halves mirror about the tail: each input lies
    # between the tail and its own device's drain, each latch node between
    # that drain and its own SR input.
    set k 0
    foreach {net} {xn_lo INP_lo tail_lo INM_lo xp_lo} {
        set track($net) [expr {1.7 + 0.65 * $k}]
        incr k
    }
    set k 0
    foreach {net} {q q_b q_s0 qb_s0 q_n q_bd clk_b clk_d
                   set on xn INP tail INM xp op reset clk OUT STROBE clk_i clk_e clk_h} {
        set track($net) [expr {1.7 + 0.65 * $k}]
        incr k
    }

    # PINS AND LINKS
    foreach net {INP INM OUT STROBE} {
        comparator::terminal $net 0.3 $track($net)
    }
    set x 1.0
    foreach net {xn INP tail INM xp} {
        lappend comparator::terms($net) [list $x $track(${net}_lo)]
        lappend comparator::terms(${net}_lo) [list $x $track(${net}_lo)]
        set x [expr {$x + 0.5}]
    }

    # PAIR QUAD
    # XM1 (A) and XM2 (B) as four 4 um halves, A B on the bottom row, B A on top
    set x1 4.4
    set x2 [expr {$x1 + 1.7}]
    comparator::device qb nfet_01v8 4 0.5 $x1 tail_lo INP_lo xn_lo
    comparator::device qb nfet_01v8 4 0.5 $x2 tail_lo INM_lo xp_lo
    comparator::device qt nfet_01v8 4 0.5 $x1 tail INM xp
    comparator::device qt nfet_01v8 4 0.5 $x2 tail INP xn
    set x [expr {$x2 + 0.54}]

    # NMOS ROW
    # XM0 is drawn as its two 3 um fingers
    set x [comparator::row n nfet_01v8 $x {
        3 VSS clk tail  3 VSS clk tail
        2 xn op on  2 xp on op
        0.65 VSS on set  0.65 VSS op reset
        1 VSS reset q  1 VSS q_b q  1 VSS set q_b  1 VSS q q_b
        0.65 VSS q q_n  0.65 VSS q_b q_bd  1.3 VSS q_n OUT
        0.65 VSS clk_d clk_b  2 VSS clk_b clk
        0.65 VSS clk_e clk_i  0.65 VSS clk_i clk_d
        0.65 VSS STROBE clk_h  0.65 VSS clk_h clk_e
    }]
    set nwell_left [expr {$x + 0.6}]
    set x [expr {$x + 1.2}]

    # PMOS ROW
    set x [comparator::row p pfet_01v8 $x {
        2 VDD op on  2 VDD on op
        1 VDD clk on  1 VDD clk op  1 VDD clk xn  1 VDD clk xp
        1.3 VDD on set  1.3 VDD op reset
        2 VDD reset q_s0  2 q_s0 q_b q  2 VDD set qb_s0  2 qb_s0 q q_b
        1.3 VDD q q_n  1.3 VDD q_b q_bd  2.6 VDD q_n OUT
        1.3 VDD clk_d clk_b  4 VDD clk_b clk
        1.3 VDD clk_e clk_i  1.3 VDD clk_i clk_d
        1.3 VDD STROBE clk_h  1.3 VDD clk_h clk_e
    }]
    set width [expr {$x + 0.6}]

    # STUBS AND TRACKS
    foreach net [array names comparator::terms] {
        if {$net eq "VSS" || $net eq "VDD"} continue
        set y $track($net)
        set xs {}
        foreach point $comparator::terms($net) {
            lassign $point px py
            lappend xs $px
            set low [expr {min($py, $y)}]
            set high [expr {max($py, $y)}]
            if {$high > $low} {
                comparator::rect metal2 [expr {$px - 0.13}] $low [expr {$px + 0.13}] $high
            }
            comparator::via2 $px $y
        }
        set xs [lsort -real $xs]
        comparator::rect metal3 [expr {[lindex $xs 0] - 0.17}] [expr {$y - 0.17}] \
            [expr {[lindex $xs end] + 0.17}] [expr {$y + 0.17}]
    }

    # RAILS AND TAPS
    comparator::rect metal1 0 0 $width 1.2
    comparator::rect psubdiff 0.3 0.3 [expr {$width - 0.3}] 0.9
    comparator::rect psubdiffcont 0.42 0.42 [expr {$width - 0.42}] 0.78
    comparator::rect locali 0.32 0.35 [expr {$width - 0.32}] 0.85
    comparator::rect viali 0.42 0.42 [expr {$width - 0.42}] 0.78
    comparator::rect metal1 0 17.0 $width 18.2
    comparator::rect nwell $nwell_left 11.0 $width 18.4
    comparator::rect nsubdiff [expr {$nwell_left + 0.3}] 17.3 [expr {$width - 0.3}] 17.9
    comparator::rect nsubdiffcont [expr {$nwell_left + 0.42}] 17.42 [expr {$width - 0.42}] 17.78
    comparator::rect locali [expr {$nwell_left + 0.32}] 17.35 [expr {$width - 0.32}] 17.85
    comparator::rect viali [expr {$nwell_left + 0.42}] 17.42 [expr {$width - 0.42}] 17.78

    # LABELS
    set index 1
    foreach {net layer} {VDD metal1 VSS metal1 STROBE metal2 INP metal2 INM metal2 OUT metal2} {
        if {$net eq "VDD"} {
            box 0um 17.0um 0.5um 18.2um
        } elseif {$net eq "VSS"} {
            box 0um 0um 0.5um 1.2um
        } else {
            comparator::rect metal2 0 [expr {$track($net) - 0.185}] 0.44 [expr {$track($net) + 0.185}]
        }
        label $net w $layer
        port make $index
        incr index
    }
    select top cell
    return $width
}
