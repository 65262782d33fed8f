# Window switches drawn as cell winsw. NMOS sit in a row on y 1.6 and PMOS
# hang from y 11.0; an inverter's two devices share their columns. The late
# half is the mirror image of the early half about the dump gate, and each
# early net shares its metal3 track height with its late twin.

namespace eval winsw {
    variable terms
    variable axis 0
}

# The cell is drawn 100 um off the origin, where draw::device paints, and
# moved back at the end.
proc winsw::rect {layer x1 y1 x2 y2} {
    draw::rect $layer [expr {$x1 + 100}] [expr {$y1 + 100}] [expr {$x2 + 100}] [expr {$y2 + 100}]
}

proc winsw::terminal {net x y} {
    variable terms
    if {$net eq "VSS" || $net eq "VDD"} return
    draw::via1 [expr {$x + 100}] [expr {$y + 100}]
    lappend terms($net) [list $x $y]
}

# One finger; the gate column lies 0.44 um outside the diffusion column on
# the side given.
proc winsw::device {row type w l x left gate right side} {
    if {$row eq "n"} {
        set bottom 1.6
        set top [expr {$bottom + $w}]
        set oy [expr {$bottom + $w / 2.0 + 0.155}]
        set gy [expr {$top + 0.275}]
        set contacts {topc 1 botc 0}
    } else {
        set top 11.0
        set bottom [expr {$top - $w}]
        set oy [expr {$bottom + $w / 2.0 - 0.18}]
        set gy [expr {$bottom - 0.32}]
        set contacts {topc 0 botc 1}
    }
    draw::finger winsw $type $w $l $x $bottom $top $oy $gy $contacts $side \
        $left $gate $right 11.7
}

# Positions are given in early-half coordinates; half L mirrors them about
# the axis, swapping the diffusion nets and the gate side.
proc winsw::place {half row type w l x left gate right {side left}} {
    variable axis
    if {$half eq "L"} {
        set x [expr {2 * $axis - $x}]
        lassign [list $right $left] left right
        set side [expr {$side eq "left" ? "right" : "left"}]
    }
    device $row $type $w $l $x $left $gate $right $side
}

# An inverter in the slot starting at x, its gate column on the side given;
# returns the next slot
proc winsw::inverter {half x nw pw input output {side left}} {
    if {$side eq "left"} {
        set x [expr {$x + 0.66}]
        place $half n nfet_01v8 $nw 0.15 $x VSS $input $output
        place $half p pfet_01v8 $pw 0.15 $x VDD $input $output
    } else {
        set x [expr {$x + 0.22}]
        place $half n nfet_01v8 $nw 0.15 $x $output $input VSS right
        place $half p pfet_01v8 $pw 0.15 $x $output $input VDD right
    }
    return [expr {$x + 0.795 + ($side eq "left" ? 0 : 0.44)}]
}

# A transmission gate: two PMOS fingers facing each other and the NMOS under
# the first one, shifted so that both share the right column. A PMOS shorter
# than 0.35 um keeps its outer terminal columns where they were.
proc winsw::transmission {half x pw nw left pgate ngate right {ptype pfet_01v8_lvt} {pl 0.35}} {
    set x [expr {$x + 0.76}]
    set shift [expr {(0.35 - $pl) / 2.0}]
    place $half p $ptype $pw $pl [expr {$x + $shift}] $left $pgate $right
    place $half n nfet_01v8_lvt $nw 0.15 [expr {$x + 0.1}] $left $ngate $right right
    place $half p $ptype $pw $pl [expr {$x + 1.52 - $shift}] $right $pgate $left right
    return [expr {$x + 2.855}]
}

# One half of a dump NAND input: a PMOS finger over an NMOS finger
proc winsw::nand {half x gate nleft nright} {
    set x [expr {$x + 0.66}]
    place $half p pfet_01v8 6 0.15 $x VDD $gate p_d
    place $half n nfet_01v8 2 0.15 $x $nleft $gate $nright
    return [expr {$x + 0.795}]
}

proc winsw {} {
    array unset ::winsw::terms
    load winsw
    tech unlock *

    # A stale winsw.mag in the working folder is cleared first.
    select top cell
    erase *
    erase labels

    # EARLY HALF
    set start 1.0
    set x $start
    set x [winsw::inverter E $x 0.65 1.3 WIN_E we_h]
    set x [winsw::inverter E $x 0.65 1.3 we_h we_e]
    set x [winsw::inverter E $x 0.65 1.3 we_e we_i]
    set x [winsw::inverter E $x 1 2 we_i we_d]
    set x [winsw::inverter E $x 0.51 6 we_d p_e]
    set x [winsw::inverter E $x 0.65 1.3 p_e n_e]
    set x [winsw::nand E $x p_e pd_s p_d]
    set x [winsw::nand E $x p_e pd_s p_d]
    set x [winsw::transmission E $x 6 1 VRST p_r n_r INTE]
    set x [winsw::transmission E $x 5 1 INTE p_e n_e O]

    # DUMP AND RESET DRIVERS
    set center $x
    set x [winsw::inverter C $x 1.5 3 RST p_r]
    set x [winsw::inverter C $x 0.65 1.3 p_d n_d]
    set x [winsw::transmission C $x 4 1 VRST p_d n_d O pfet_01v8 0.15]
    set x [winsw::inverter C $x 0.65 1.3 p_r n_r right]
    set winsw::axis [expr {($center + $x - 0.575) / 2.0}]
    set width [expr {2 * $winsw::axis}]

    # LATE HALF
    # The same slots as the early half, read back from the axis
    set x $start
    set x [winsw::inverter L $x 0.65 1.3 WIN_L wl_h]
    set x [winsw::inverter L $x 0.65 1.3 wl_h wl_e]
    set x [winsw::inverter L $x 0.65 1.3 wl_e wl_i]
    set x [winsw::inverter L $x 1 2 wl_i wl_d]
    set x [winsw::inverter L $x 0.47 6 wl_d p_l]
    set x [winsw::inverter L $x 0.65 1.3 p_l n_l]
    set x [winsw::nand L $x p_l pd_s VSS]
    set x [winsw::nand L $x p_l pd_s VSS]
    set x [winsw::transmission L $x 6 1 VRST p_r n_r INTL]
    set x [winsw::transmission L $x 5 1 INTL p_l n_l O]

    # TRACKS
    # INTE and INTL run the full width between VRST shields, with a second
    # VRST track beyond each outer shield, and no other stub ends between the
    # outer shields. Every other stub then crosses both integrator tracks or
    # neither, so both couple alike to each switching net. O covers only the
    # early half, so it runs over the VSS rail between n_d and p_d, where only
    # n_d stubs cross it and no early or late net runs beside it.
    set k 0
    foreach nets {n_d O p_d {pd_s we_d wl_d} n_r RST p_r VRST VRST INTE VRST INTL
                  VRST VRST {n_e n_l} WIN_E {p_e p_l} WIN_L {we_h wl_h} {we_e wl_e} {we_i wl_i}} {
        foreach net $nets {
            lappend tracks($net) [expr {0.4 + 0.65 * $k}]
        }
        incr k
    }
    set pins {O WIN_E WIN_L RST VRST INTE INTL}
    foreach net $pins {
        lappend winsw::terms($net) [list 0.3 [lindex $tracks($net) 0]]
    }

    # STUBS AND TRACKS
    # Every integrator stub spans both integrator tracks, so that early and
    # late stubs are mirror images. A stub within 0.25 um of one already on
    # the track meets its via there.
    foreach net [array names winsw::terms] {
        set reach $tracks($net)
        if {$net in {INTE INTL}} {
            set reach [concat $tracks(INTE) $tracks(INTL)]
        }
        set vias {}
        foreach point [lsort -real -index 0 $winsw::terms($net)] {
            lassign $point px py
            set span $reach
            if {$px == 0.3} {
                # pin, on its own track only
                set span $py
            }
            set low [tcl::mathfunc::min $py {*}$span]
            set high [tcl::mathfunc::max $py {*}$span]
            if {$high > $low} {
                winsw::rect metal2 [expr {$px - 0.13}] $low [expr {$px + 0.13}] $high
            }
            if {$vias eq "" || $px - [lindex $vias end] > 0.25} {
                foreach y $tracks($net) {
                    if {$y >= $low && $y <= $high} {
                        draw::via2 [expr {$px + 100}] [expr {$y + 100}]
                    }
                }
                lappend vias $px
            }
        }
        set ends($net) [list [lindex $vias 0] [lindex $vias end]]
    }

    # The integrator, reset and shield tracks run the full width and end
    # alike on both sides. O is kept short instead. Both window inputs run
    # the full width too, so that each pin carries the same wire, with the
    # window gate lines between them: WIN_E falls as WIN_L rises.
    foreach net {INTE INTL RST VRST WIN_E WIN_L} {
        set ends($net) [list 0.3 [expr {$width - 0.3}]]
    }
    foreach net [array names ends] {
        lassign $ends($net) first last
        foreach y $tracks($net) {
            winsw::rect metal3 [expr {$first - 0.17}] [expr {$y - 0.17}] \
                [expr {$last + 0.17}] [expr {$y + 0.17}]
        }
        if {$net ni $pins} {
            set y [lindex $tracks($net) 0]
            box {*}[lmap value [list $first $y $first $y] {format %.3fum [expr {$value + 100}]}]
            label $net c metal3
        }
    }

    # RAILS AND TAPS
    winsw::rect metal1 0 0 $width 1.2
    draw::tap_row winsw psub 0 $width 0.3
    winsw::rect metal1 0 11.7 $width 12.9
    winsw::rect nwell 0 4.4 $width 13.1
    draw::tap_row winsw nsub 0 $width 12.0

    draw::home

    # PINS
    draw::pin VDD metal1 0 11.7 0.5 12.9 1
    draw::pin VSS metal1 0 0 0.5 1.2 2
    set index 3
    foreach net {WIN_E WIN_L RST O INTE INTL VRST} {
        set y [lindex $tracks($net) 0]
        draw::pin $net metal2 0 [expr {$y - 0.185}] 0.44 [expr {$y + 0.185}] $index
        incr index
    }
    select top cell
    return $width
}
