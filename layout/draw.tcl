# Shared painting procedures for the layout scripts. Coordinates are in um.

namespace eval draw {}

proc draw::rect {layer x1 y1 x2 y2} {
    box {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3fum $value}]
    paint $layer
}

# A square cut of half-width cut, with its lower and upper metals around it
proc draw::contact {cut lower upper x y half lower_half upper_half} {
    rect $lower [expr {$x - $lower_half}] [expr {$y - $lower_half}] \
        [expr {$x + $lower_half}] [expr {$y + $lower_half}]
    rect $upper [expr {$x - $upper_half}] [expr {$y - $upper_half}] \
        [expr {$x + $upper_half}] [expr {$y + $upper_half}]
    rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Metal1 and metal2 are drawn 0.32 um tall to cover the via's end enclosure.
proc draw::via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc draw::via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc draw::via3 {x y} {
    contact via3 metal3 metal4 $x $y 0.16 0.23 0.23
}

proc draw::via4 {x y} {
    contact via4 metal4 metal5 $x $y 0.6 0.6 0.8
}

# A port label on a metal rectangle; index sets the port order.
proc draw::pin {name layer x1 y1 x2 y2 {index {}}} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    if {$index eq ""} {
        port make
    } else {
        port make $index
    }
}

# The kit's generators paint at the origin whatever the box, so a device is
# drawn there and moved to x y. Keep the origin's surroundings empty.
proc draw::device {type x y params} {
    set params [dict merge [sky130::sky130_fd_pr__${type}_defaults] $params]
    box 0 0 0 0
    sky130::sky130_fd_pr__${type}_draw $params
    select clear
    box -40um -40um 40um 40um
    select area
    move e [format %.3fum $x]
    move n [format %.3fum $y]
    select clear
}

# One finger of a block that is drawn 100 um off the origin, through the
# block's own rect and terminal procedures, which take block coordinates.
# The diffusion spans bottom to top, oy is the generator's centre and gy the
# height of the gate jog, whose column lies 0.44 um outside the diffusion
# column on the side given. Rail terminals run to VSS at 1.2 um or to VDD at
# vdd_rail.
proc draw::finger {block type w l x bottom top oy gy contacts side left gate right vdd_rail} {
    device $type [expr {$x + 100}] [expr {$oy + 100}] \
        [concat [list w $w l $l nf 1 guard 0] $contacts]

    set xl [expr {$x - $l / 2.0 - 0.145}]
    set xr [expr {$x + $l / 2.0 + 0.145}]
    set ym [expr {($bottom + $top) / 2.0}]

    # gate jog to its own column
    if {$side eq "left"} {
        set xg [expr {$xl - 0.44}]
        ${block}::rect metal1 [expr {$xg - 0.13}] [expr {$gy - 0.115}] $x [expr {$gy + 0.115}]
    } else {
        set xg [expr {$xr + 0.44}]
        ${block}::rect metal1 $x [expr {$gy - 0.115}] [expr {$xg + 0.13}] [expr {$gy + 0.115}]
    }
    ${block}::terminal $gate $xg $gy

    foreach net [list $left $right] column [list $xl $xr] {
        switch $net {
            VSS {${block}::rect metal1 [expr {$column - 0.115}] 1.2 [expr {$column + 0.115}] $bottom}
            VDD {${block}::rect metal1 [expr {$column - 0.115}] $top [expr {$column + 0.115}] $vdd_rail}
            default {${block}::terminal $net $column $ym}
        }
    }
}

# A substrate (psub) or well (nsub) tap strip 0.6 um tall from y, between
# x1 and x2, through the block's own rect procedure
proc draw::tap_row {block kind x1 x2 y} {
    ${block}::rect ${kind}diff [expr {$x1 + 0.3}] $y [expr {$x2 - 0.3}] [expr {$y + 0.6}]
    ${block}::rect ${kind}diffcont [expr {$x1 + 0.42}] [expr {$y + 0.12}] [expr {$x2 - 0.42}] [expr {$y + 0.48}]
    ${block}::rect locali [expr {$x1 + 0.32}] [expr {$y + 0.05}] [expr {$x2 - 0.32}] [expr {$y + 0.55}]
    ${block}::rect viali [expr {$x1 + 0.42}] [expr {$y + 0.12}] [expr {$x2 - 0.42}] [expr {$y + 0.48}]
}

# Moves a block drawn 100 um off the origin back onto it
proc draw::home {} {
    select top cell
    box 0um 0um 200um 200um
    select area
    move w 100um
    move s 100um
    select clear
}
