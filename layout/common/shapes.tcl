# drawing primitives that the layout scripts source: coordinates in um

set scale [lindex [cif scale out] 0]

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# wires of a given width, reaching half the width past both ends
proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    vbar $layer $x [expr {min($y1, $y2) - $half}] [expr {max($y1, $y2) + $half}] $width
}

proc hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    hbar $layer $y [expr {min($x1, $x2) - $half}] [expr {max($x1, $x2) + $half}] $width
}

# square of a given size centred at (x, y), such as a via of a set size
proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# a cell from Magic's device generator, made at the origin and left selected; returns its width and height
proc generate {name kind params {turn 0}} {
    global scale
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__$kind $name {*}$params
    select cell $name
    if {$turn} {clockwise 90}
    lassign [box values] x1 y1 x2 y2
    return [list [expr {($x2 - $x1) * $scale}] [expr {($y2 - $y1) * $scale}]]
}

# a kit device centred at (x, y)
proc device {name kind x y args} {
    lassign [generate $name $kind [concat $args guard 0]] w h
    move to [um [expr {$x - $w / 2.0}]] [um [expr {$y - $h / 2.0}]]
    select clear
}

# a kit device with its left edge at x, centred on y, optionally turned a quarter clockwise; returns its box
proc place {name kind left y params {turn 0}} {
    lassign [generate $name $kind $params $turn] w h
    set bottom [expr {$y - $h / 2.0}]
    move to [um $left] [um $bottom]
    select clear
    return [list $left $bottom [expr {$left + $w}] [expr {$bottom + $h}]]
}

# square MIM capacitor placed with the point of its box named by at (c, nw, se and the like) on (x, y); returns
# its box
proc mim {name size x y {at c}} {
    lassign [generate $name cap_mim_m3_1 [list w $size l $size]] w h
    switch -glob $at {
        *w {set left $x}
        *e {set left [expr {$x - $w}]}
        default {set left [expr {$x - $w / 2.0}]}
    }
    switch -glob $at {
        s* {set bottom $y}
        n* {set bottom [expr {$y - $h}]}
        default {set bottom [expr {$y - $h / 2.0}]}
    }
    move to [um $left] [um $bottom]
    select clear
    return [list $left $bottom [expr {$left + $w}] [expr {$bottom + $h}]]
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.16}] [expr {$x + 0.2}] [expr {$y + 0.16}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.2}] [expr {$x + 0.25}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# wires that end exactly at the given coordinates
proc hbar {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc vbar {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc via4 {x y} {
    rect m4 [expr {$x - 0.65}] [expr {$y - 0.65}] [expr {$x + 0.65}] [expr {$y + 0.65}]
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
    rect m5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
}

# vias from metal `from` up to metal `to` at one point
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via$level $x $y
    }
}

# tap strip of kind n or p with contacts up to metal1, along its longer side
proc tap {kind x1 y1 x2 y2} {
    rect ${kind}subdiff $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set ym [expr {($y1 + $y2) / 2.0}]
        rect ${kind}subdiffcont [expr {$x1 + 0.1}] [expr {$ym - 0.085}] [expr {$x2 - 0.1}] [expr {$ym + 0.085}]
        rect li $x1 [expr {$ym - 0.2}] $x2 [expr {$ym + 0.2}]
        rect viali [expr {$x1 + 0.1}] [expr {$ym - 0.085}] [expr {$x2 - 0.1}] [expr {$ym + 0.085}]
        rect m1 $x1 [expr {$ym - 0.2}] $x2 [expr {$ym + 0.2}]
    } else {
        set xm [expr {($x1 + $x2) / 2.0}]
        rect ${kind}subdiffcont [expr {$xm - 0.085}] [expr {$y1 + 0.1}] [expr {$xm + 0.085}] [expr {$y2 - 0.1}]
        rect li [expr {$xm - 0.2}] $y1 [expr {$xm + 0.2}] $y2
        rect viali [expr {$xm - 0.085}] [expr {$y1 + 0.1}] [expr {$xm + 0.085}] [expr {$y2 - 0.1}]
        rect m1 [expr {$xm - 0.2}] $y1 [expr {$xm + 0.2}] $y2
    }
}

# Magic's full DRC on the top cell, printed into the build log
proc drcreport {} {
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    puts "DRC count: [drc list count total]"
    foreach {why boxes} [drc listall why] {
        puts "DRC: $why : [llength $boxes] at [lindex $boxes 0]"
    }
}

# one-finger device with horizontal leads from both strips to vias 0.75 um out, and a via on its gate
proc small {name kind x y w l} {
    device $name $kind $x $y w $w l $l nf 1
    set strip [expr {$l / 2.0 + 0.145}]
    rect m1 [expr {$x - 0.91}] [expr {$y - 0.115}] [expr {$x - $strip}] [expr {$y + 0.115}]
    rect m1 [expr {$x + $strip}] [expr {$y - 0.115}] [expr {$x + 0.91}] [expr {$y + 0.115}]
    set top [expr {$kind eq "nfet_01v8" ? 0.39 : 0.435}]
    set yg [expr {$y + $w / 2.0 + $top + 0.03}]

    # the unused lower gate contact is too small alone
    rect m1 [expr {$x - 0.16}] [expr {$y - $w / 2.0 - $top - 0.13}] [expr {$x + 0.16}] [expr {$y - $w / 2.0 - $top + 0.23}]
    via1 $x $yg
    return $yg
}

# a port labelled on metal in the top cell
proc pin {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}
