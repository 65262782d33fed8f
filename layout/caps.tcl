# Integrating capacitors of whaslice_core: four 100 fF MIM units in a
# common-centroid quad, INTE on one diagonal and INTL on the other.

namespace eval caps {}

proc caps::rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Draw one unit at the origin, then shift it. The kit's generator
# always paints at the origin, whatever the box.
proc caps::unit {x y} {
    set parameters [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 6.92 l 6.92}]
    box 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $parameters
    box -5um -5um 5um 5um
    select clear
    select area
    move e ${x}um
    move n ${y}um
    select clear
}

# Magic draws a via as its metal overlap and cuts it on output.
proc caps::via4 {x y} {
    foreach {layer half} {metal4 0.6 via4 0.6 metal5 0.8} {
        caps::rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

proc caps::pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

proc caps::draw {} {
    load caps

    # Start from an empty cell, since load reads any caps.mag left beside
    box -200um -200um 200um 200um
    erase *
    erase labels

    # UNITS
    # The unit's bottom plate spans 8.78 x 7.32 um about its origin and its
    # top plate (metal4) spans x -3.995 to 2.535. Columns abut on metal3.
    # No dummy ring is drawn, because every unit has two outer edges and
    # each net has one unit in each row and each column.
    set x0 5.39
    set x1 [expr {$x0 + 8.78}]
    set y0 3.66
    set y1 [expr {$y0 + 12.14}]
    set width [expr {2 * $x0 + 8.78}]

    # Units wait 100 um away, so that each new one is selected alone.
    foreach {x y} [list $x0 $y0 $x1 $y0 $x0 $y1 $x1 $y1] {
        caps::unit [expr {$x + 100}] [expr {$y + 100}]
    }
    box 0um 0um 150um 150um
    select area
    move w 100um
    move s 100um
    select clear

    # ROUTES
    # Stub offsets are equal and opposite, and both tracks span the array,
    # so each net runs the same metal4 length. Each net crosses the other's
    # track once, over it on metal5.
    set a 1.7
    set b -1.7
    set early [expr {$y0 + 5.47}]
    set late [expr {$y0 + 6.67}]
    set hop 1.2

    # INTE
    caps::rect metal4 0 [expr {$early - 0.3}] $width [expr {$early + 0.3}]
    caps::rect metal4 [expr {$x0 + $a - 0.3}] [expr {$y0 + 3.0}] [expr {$x0 + $a + 0.3}] $early
    caps::via4 [expr {$x1 + $a}] $early
    caps::rect metal5 [expr {$x1 + $a - 0.8}] $early [expr {$x1 + $a + 0.8}] [expr {$late + $hop}]
    caps::via4 [expr {$x1 + $a}] [expr {$late + $hop}]
    caps::rect metal4 [expr {$x1 + $a - 0.3}] [expr {$late + $hop}] [expr {$x1 + $a + 0.3}] [expr {$y1 - 3.0}]

    # INTL
    caps::rect metal4 0 [expr {$late - 0.3}] $width [expr {$late + 0.3}]
    caps::rect metal4 [expr {$x0 + $b - 0.3}] $late [expr {$x0 + $b + 0.3}] [expr {$y1 - 3.0}]
    caps::via4 [expr {$x1 + $b}] $late
    caps::rect metal5 [expr {$x1 + $b - 0.8}] [expr {$early - $hop}] [expr {$x1 + $b + 0.8}] $late
    caps::via4 [expr {$x1 + $b}] [expr {$early - $hop}]
    caps::rect metal4 [expr {$x1 + $b - 0.3}] [expr {$y0 + 3.0}] [expr {$x1 + $b + 0.3}] [expr {$early - $hop}]

    # VSS BRIDGE
    caps::rect metal3 [expr {$x0 + 3.39}] [expr {$y0 + 3.5}] [expr {$x0 + 5.39}] [expr {$y1 - 3.5}]

    # PINS
    caps::pin INTE metal4 0 [expr {$early - 0.3}] 0.6 [expr {$early + 0.3}]
    caps::pin INTL metal4 0 [expr {$late - 0.3}] 0.6 [expr {$late + 0.3}]
    caps::pin VSS metal3 [expr {$x0 + 3.39}] 0 [expr {$x0 + 5.39}] 0.5

    # The capacitor generator leaves its own outline on the cell.
    box 0um 0um ${width}um [expr {2 * $y0 + 12.14}]um
    property FIXED_BBOX [box values]
    select top cell
    save caps
}
