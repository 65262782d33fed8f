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
