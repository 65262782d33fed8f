# StrongARM comparator with SR latch and strobe buffer, drawn as cell
# comparator. The right half is the mirror image of the left half about the
# axis, each device of the on side facing its twin of the op side. Every
# terminal has its own column: a metal2 stub runs from the device to the
# metal3 track of its net. Twin nets share their track heights, and the
# nets that reach the other half swap heights at the axis.

namespace eval comparator {
    variable terms
    variable axis 0

    # Left-half net and its right-half twin
    variable twins {on op xn xp INP INM set reset q_b q qb_s0 q_s0 q_bd q_n
                    xn_lo xp_lo INP_lo INM_lo}

    # Track heights of the left-half nets, on their own half and, for the
    # nets that cross the axis, on the other half
    variable home {INP 7.55 xn 10.55 on 12.80 q_b 15.05 set 6.05 qb_s0 9.80 q_bd 12.05
                   xn_lo 1.7 INP_lo 2.35}
    variable away {INP 9.05 xn 11.30 on 13.55 q_b 15.80}

    # Nets on both halves and the strobe buffer's own nets
    variable shared {clk 5.30 tail 8.30 tail_lo 3.0 OUT 14.30}
    variable local {STROBE 2.35 clk_h 10.55 clk_e 11.30 clk_i 10.55 clk_d 11.30 clk_b 10.55}

    # Crossover half-spacing about the axis
    variable reach 0.4
}

# The cell is drawn 100 um off the origin, where draw::device paints, and
# moved back at the end.
proc comparator::rect {layer x1 y1 x2 y2} {
    draw::rect $layer [expr {$x1 + 100}] [expr {$y1 + 100}] [expr {$x2 + 100}] [expr {$y2 + 100}]
}

proc comparator::via2 {x y} {
    draw::via2 [expr {$x + 100}] [expr {$y + 100}]
}

proc comparator::via3 {x y} {
    draw::via3 [expr {$x + 100}] [expr {$y + 100}]
}

proc comparator::terminal {net x y} {
    variable terms
    if {$net eq "VSS" || $net eq "VDD"} return
    draw::via1 [expr {$x + 100}] [expr {$y + 100}]
    lappend terms($net) [list $x $y]
}

proc comparator::twin {net} {
    variable twins
    set index [lsearch -exact $twins $net]
    if {$index < 0} {
        return $net
    }
    return [lindex $twins [expr {$index ^ 1}]]
}

# Rows: n and p are the NMOS and PMOS rows, qb and qt the bottom and top rows
# of the input quad. The gate column lies 0.44 um outside the diffusion
# column on the side given.
proc comparator::device {row type w l x left gate right side} {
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
    draw::finger comparator $type $w $l $x $bottom $top $oy $gy $contacts $side \
        $left $gate $right 17.0
}

# A device given by its distance u from the axis and its left-half nets,
# inner diffusion first; the gate column is on the outer side. Half R is the
# mirror image with the twin nets.
proc comparator::place {half row type w l u inner gate outer} {
    variable axis
    if {$half eq "L"} {
        device $row $type $w $l [expr {$axis - $u}] $outer $gate $inner left
    } else {
        device $row $type $w $l [expr {$axis + $u}] [twin $inner] [twin $gate] [twin $outer] right
    }
}

# Centre distance from the axis of slot k, 1.455 um a slot, on the 5 nm grid
# for a fractional k
proc comparator::slot {k} {
    return [expr {round((3.8 + 1.455 * ($k - 1) + 0.57) / 0.005) * 0.005}]
}

# An inverter, NMOS under PMOS in one slot
proc comparator::inverter {half k nw pw input output {l 0.15}} {
    place $half n nfet_01v8 $nw $l [slot $k] $output $input VSS
    place $half p pfet_01v8 $pw $l [slot $k] $output $input VDD
}

# One half of the StrongARM and its SR latch, slots counted from the axis
proc comparator::half {half} {
    variable axis

    # PAIR QUAD
    # Bottom left XM1, top left XM2; on the right the other halves
    place $half qb nfet_01v8 4 0.5 1.395 xn_lo INP_lo tail_lo
    place $half qt nfet_01v8 4 0.5 1.395 xp INM tail

    # Links from the quad's low tracks to the main ones
    foreach {net u} {xn_lo 2.7 INP_lo 3.2 tail_lo 3.7} {
        set x [expr {$half eq "L" ? $axis - $u : $axis + $u}]
        set low [expr {$half eq "L" ? $net : [twin $net]}]
        set high [string map {_lo {}} $low]
        set y [dict get [concat $comparator::home $comparator::shared] $net]
        lappend comparator::terms($low) [list $x $y]
        lappend comparator::terms($high) [list $x $y]
    }

    # LATCH
    # XM0 is drawn as its two 3 um fingers, one a half
    place $half n nfet_01v8 3 0.15 [slot 1] tail clk VSS
    place $half p pfet_01v8 1 0.15 [slot 1] xn clk VDD
    place $half n nfet_01v8 2 0.15 [slot 2] on op xn
    place $half p pfet_01v8 2 0.15 [slot 2] on op VDD
    place $half p pfet_01v8 1 0.15 [slot 3] on clk VDD
    inverter $half 4 0.65 1.3 on set

    # SR LATCH
    place $half n nfet_01v8 1 0.15 [slot 5] q_b set VSS
    place $half p pfet_01v8 2 0.15 [slot 5] VDD set qb_s0
    place $half n nfet_01v8 1 0.15 [slot 6] q_b q VSS
    place $half p pfet_01v8 2 0.15 [slot 6] q_b q qb_s0
    inverter $half 7 0.65 1.3 q_b q_bd
}

# Two twin nets swap heights at the axis, the left net on metal2 and the
# right one on metal4 over it. Taking metal4 for the left net of a pair
# instead moved the xn and xp wiring 0.9 % apart, so all pairs keep one
# order.
proc comparator::crossover {net low high} {
    variable axis
    variable reach
    set left [expr {$axis - $reach}]
    set right [expr {$axis + $reach}]
    foreach start [list $left $right] end [list $right $left] layer {metal2 metal4} {
        if {$layer eq "metal2"} {
            via2 $start $low
            via2 $end $high
            rect metal2 [expr {$start - 0.14}] $low [expr {$start + 0.14}] $high
            rect metal2 [expr {min($start, $end) - 0.14}] [expr {$high - 0.14}] \
                [expr {max($start, $end) + 0.14}] [expr {$high + 0.14}]
        } else {
            via3 $start $low
            via3 $end $high
            rect metal4 [expr {$start - 0.15}] $low [expr {$start + 0.15}] $high
            rect metal4 [expr {min($start, $end) - 0.15}] [expr {$high - 0.15}] \
                [expr {max($start, $end) + 0.15}] [expr {$high + 0.15}]
        }
    }
}

proc comparator {} {
    variable ::comparator::axis
    array unset ::comparator::terms
    load comparator
    tech unlock *

    # A stale comparator.mag in the working folder is cleared first.
    select top cell
    erase *
    erase labels

    set axis 25.0
    set width [expr {2 * $axis}]

    # HALVES
    comparator::half L
    comparator::half R

    # OUTPUT INVERTER
    # Given by the left-half names as every device: its gate is q_n, which
    # alone drives the output, while q_bd loads q_b alike.
    comparator::place R n nfet_01v8 1.3 0.15 [comparator::slot 8] OUT q_bd VSS
    comparator::place R p pfet_01v8 2.6 0.15 [comparator::slot 8] OUT q_bd VDD

    # STROBE BUFFER
    # Outside the left half, beyond the ends of the twin tracks
    # A long-channel stage takes a quarter slot more on each side.
    set k 8
    set previous 0.15
    foreach {nw pw l input output} {2 4 0.15 clk_b clk  0.65 1.3 0.15 clk_d clk_b
                                    0.65 1.3 0.45 clk_i clk_d  0.65 1.3 0.45 clk_e clk_i
                                    0.65 1.3 0.15 clk_h clk_e  0.65 1.3 0.15 STROBE clk_h} {
        if {$k > 8 && max($l, $previous) > 0.15} {
            set k [expr {$k + 0.25}]
        }
        comparator::inverter L $k $nw $pw $input $output $l
        set k [expr {$k + 1}]
        set previous $l
    }

    # TRACKS
    # A twin net has a segment on each half, at its home height on its own
    # half and at its twin's far height on the other. Each segment also
    # covers the mirror image of its twin's segment, so the two are mirror
    # images whatever the pins add, and a shared net's track is symmetric
    # about the axis.
    foreach {net y} [concat $comparator::shared $comparator::local] {
        set height($net) $y
        set symmetric($net) [dict exists $comparator::shared $net]
    }
    foreach {net y} $comparator::home {
        set height($net,L) $y
        set height([comparator::twin $net],R) $y
        set symmetric($net) 1
        set symmetric([comparator::twin $net]) 1
    }
    foreach {net y} $comparator::away {
        set height($net,R) $y
        set height([comparator::twin $net],L) $y
    }
    foreach net [array names comparator::terms] {
        foreach point $comparator::terms($net) {
            lassign $point px py
            set key $net
            if {![info exists height($net)]} {
                set key $net,[expr {$px < $axis ? "L" : "R"}]
            }
            lappend points($key) $point
        }
    }

    # Crossover ends and pins
    set reach $comparator::reach
    foreach {net y} $comparator::away {
        set twin [comparator::twin $net]
        lappend points($net,L) [list [expr {$axis - $reach}] {}]
        lappend points($net,R) [list [expr {$axis + $reach}] {}]
        lappend points($twin,R) [list [expr {$axis + $reach}] {}]
        lappend points($twin,L) [list [expr {$axis - $reach}] {}]
    }
    set pins {STROBE INP INM OUT}
    foreach net $pins {
        set key [expr {[info exists height($net)] ? $net : "$net,L"}]
        set pin($net) $height($key)
        comparator::terminal $net 0.3 $pin($net)
        lappend points($key) [list 0.3 $pin($net)]
    }

    # STUBS
    foreach key [array names points] {
        set y $height($key)
        foreach point $points($key) {
            lassign $point px py
            if {$py eq ""} continue
            set low [expr {min($py, $y)}]
            set high [expr {max($py, $y)}]
            if {$high > $low} {
                comparator::rect metal2 [expr {$px - 0.13}] $low [expr {$px + 0.13}] $high
            }
            comparator::via2 $px $y
        }
    }

    # SEGMENTS
    foreach key [array names points] {
        lassign [split $key ,] net side
        set xs [lmap point $points($key) {lindex $point 0}]
        if {$side ne ""} {
            set mirror [comparator::twin $net],[expr {$side eq "L" ? "R" : "L"}]
            if {[info exists points($mirror)]} {
                foreach point $points($mirror) {
                    lappend xs [expr {2 * $axis - [lindex $point 0]}]
                }
            }
        } elseif {$symmetric($net)} {
            foreach x $xs {
                lappend xs [expr {2 * $axis - $x}]
            }
        }
        set xs [lsort -real $xs]
        set y $height($key)
        comparator::rect metal3 [expr {[lindex $xs 0] - 0.17}] [expr {$y - 0.17}] \
            [expr {[lindex $xs end] + 0.17}] [expr {$y + 0.17}]
    }

    # CROSSOVERS
    foreach {net y} $comparator::away {
        comparator::crossover $net [dict get $comparator::home $net] $y
    }

    # RAILS AND TAPS
    # One n-well a half, clear of the quad
    set inner 3.0
    comparator::rect metal1 0 0 $width 1.2
    draw::tap_row comparator psub 0 $width 0.3
    comparator::rect metal1 0 17.0 $width 18.2
    foreach {left right} [list 0 [expr {$axis - $inner}] [expr {$axis + $inner}] $width] {
        comparator::rect nwell $left 11.0 $right 18.4
        draw::tap_row comparator nsub $left $right 17.3
    }

    draw::home

    # LABELS
    draw::pin VDD metal1 0 17.0 0.5 18.2 1
    draw::pin VSS metal1 0 0 0.5 1.2 2
    set index 3
    foreach net $pins {
        draw::pin $net metal2 0 [expr {$pin($net) - 0.185}] 0.44 [expr {$pin($net) + 0.185}] $index
        incr index
    }
    select top cell
    return $width
}
