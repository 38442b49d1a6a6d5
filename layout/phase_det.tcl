source [file join [file dirname [info script]] common shapes.tcl]

# one-finger device by the centre of its diffusion, with its one gate contact on the channel side; the
# generator centres the bounding box, which that single contact shifts by a fixed amount
proc transistor {name kind x y w} {
    if {$kind eq "nfet_01v8"} {
        device $name $kind $x [expr {$y + 0.155}] w $w l 0.15 nf 1 botc 0
    } else {
        device $name $kind $x [expr {$y - 0.095}] w $w l 0.15 nf 1 topc 0
    }
}

# metal1 lead from the strip on side -1 or 1 out to the via position
proc lead {x y side} {
    set xa [expr {$x + $side * 0.105}]
    set xb [expr {$x + $side * 0.91}]
    rect m1 [expr {min($xa, $xb)}] [expr {$y - 0.115}] [expr {max($xa, $xb)}] [expr {$y + 0.115}]
}

proc tie {x y1 y2} {
    rect m1 [expr {$x - 0.135}] [expr {min($y1, $y2)}] [expr {$x + 0.135}] [expr {max($y1, $y2)}]
}

load phase_det

# rows, rails and tracks, in um
set pitch 2.6
set ndiff_top 2.0
set pdiff_bottom 8.05
set yvss 0.0
set yvdd 10.75
set ybottom -0.3
set ytop [expr {$yvdd + 0.5}]
set xedge [expr {8 * $pitch}]

set track(q) 2.9
set track(clrn) 2.9
set track(setn) 3.75
set track(qb) 3.75
set track(A) 4.6
set track(B) 4.6
set track(wina) 4.6
set track(winb) 4.6
set track(clkn) 4.6

# the two arbiter tracks are a track apart, which keeps their coupling low
set yinner 5.45
set youter 7.15

# the arbiter outputs run on the outer track on their own side and cross to the inner one at the axis
proc track_y {net x} {
    global track yinner youter
    switch $net {
        na { return [expr {$x < 0 ? $youter : $yinner}] }
        nb { return [expr {$x < 0 ? $yinner : $youter}] }
        default { return $track($net) }
    }
}

proc reach {net x {y ""}} {
    global span
    if {$y eq ""} { set y [track_y $net $x] }
    set key $net,$y
    if {[info exists span($key)]} {
        lassign $span($key) x1 x2
        set span($key) [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    } else {
        set span($key) [list $x $x]
    }
}

# a drain to its net: down to the bottom edge for PD, else a via stack on the net's track
proc connect {net x y} {
    global ybottom
    via1 $x $y
    if {$net eq "PD"} {
        rect m2 [expr {$x - 0.2}] $ybottom [expr {$x + 0.2}] $y
        return
    }
    set yt [track_y $net $x]
    rect m2 [expr {$x - 0.2}] [expr {min($y, $yt)}] [expr {$x + 0.2}] [expr {max($y, $yt)}]
    via2 $x $yt
    reach $net $x
}

# columns from A to B; the B half mirrors the A half. Each column is a pfet over an nfet with one
# gate, and each side of a device is a supply, the inner node of a nand (ser) or a net
set columns {
    MPARA1 MNARA1 0.84 0.42 A    vdd  na   na   ser
    MPARA2 MNARA2 0.84 0.42 nb   na   vdd  ser  vss
    MPWA   MNWA   0.84 0.42 na   vdd  wina vss  wina
    MPSET1 MNSET1 0.84 0.42 wina vdd  setn setn ser
    MPSET2 MNSET2 0.84 0.42 clkn setn vdd  ser  vss
    MPLQ1  MNLQ1  0.84 0.42 setn vdd  q    q    ser
    MPLQ2  MNLQ2  0.84 0.42 qb   q    vdd  ser  vss
    MPCK1  MNCK1  1.68 0.84 CLK  vdd  clkn vss  clkn
    MPOUT  MNOUT  0.84 0.42 qb   PD   vdd  PD   vss
    MPLQB2 MNLQB2 0.84 0.42 q    vdd  qb   vss  ser
    MPLQB1 MNLQB1 0.84 0.42 clrn qb   vdd  ser  qb
    MPCLR1 MNCLR1 0.84 0.42 clkn vdd  clrn clrn ser
    MPCLR2 MNCLR2 0.84 0.42 na   clrn vdd  ser  vss
    MPWB   MNWB   0.84 0.42 nb   winb vdd  winb vss
    MPARB2 MNARB2 0.84 0.42 na   vdd  nb   vss  ser
    MPARB1 MNARB1 0.84 0.42 B    nb   vdd  ser  nb
}
set count [expr {[llength $columns] / 9}]
for {set c 0} {$c < $count} {incr c} {
    lassign [lrange $columns [expr {9 * $c}] [expr {9 * $c + 8}]] pname nname wp wn gate pl pr nl nr
    set role($c,p,-1) $pl
    set role($c,p,1) $pr
    set role($c,n,-1) $nl
    set role($c,n,1) $nr
    set x [expr {($c - ($count - 1) / 2.0) * $pitch}]
    set yp($c) [expr {$pdiff_bottom + $wp / 2.0}]
    set yn($c) [expr {$ndiff_top - $wn / 2.0}]
    transistor $pname pfet_01v8 $x $yp($c) $wp
    transistor $nname nfet_01v8 $x $yn($c) $wn

    # gate line between the two gate contacts
    rect m1 [expr {$x - 0.145}] [expr {$ndiff_top + 0.16}] [expr {$x + 0.145}] [expr {$pdiff_bottom - 0.205}]
    if {$gate eq "CLK"} {
        via1 $x [expr {$ndiff_top + 0.5}]
        rect m2 [expr {$x - 0.2}] $ybottom [expr {$x + 0.2}] [expr {$ndiff_top + 0.5}]
        set xclk $x
    } else {
        set yt [track_y $gate $x]
        via1 $x $yt
        via2 $x $yt
        reach $gate $x
    }
}

# sources and drains; a side shared with the neighbour is drawn once, from the left
for {set c 0} {$c < $count} {incr c} {
    set x [expr {($c - ($count - 1) / 2.0) * $pitch}]
    foreach device {p n} {
        set y [expr {$device eq "p" ? $yp($c) : $yn($c)}]
        foreach side {-1 1} {
            set net $role($c,$device,$side)
            set next [expr {$c + $side}]
            set shared [expr {[info exists role($next,$device,[expr {-$side}])]
                && $role($next,$device,[expr {-$side}]) eq $net && $net ne "vdd" && $net ne "vss"}]
            if {$shared} {
                if {$side == 1} {
                    rect m1 [expr {$x + 0.105}] [expr {$y - 0.115}] [expr {$x + $pitch - 0.105}] [expr {$y + 0.115}]
                    if {$net ne "ser"} { connect $net [expr {$x + $pitch / 2.0}] $y }
                }
                continue
            }
            lead $x $y $side
            set xv [expr {$x + $side * 0.75}]
            switch $net {
                vdd { tie $xv $y $yvdd }
                vss { tie $xv $y $yvss }
                default { connect $net $xv $y }
            }
            if {$net eq "PD"} { set xpd $xv }
        }
    }
}

# tracks; A and B reach the edges, and winb, which has no load, gets the mirror of wina's track
reach A -$xedge
reach B $xedge
reach winb [expr {-[lindex $span(wina,$track(wina)) 1]}]
reach na -0.9
reach na 0.9
reach nb 0.0 $yinner
reach nb 0.0 $youter
foreach key [array names span] {
    lassign [split $key ,] net y
    lassign $span($key) x1 x2
    set x1 [expr {max($x1 - 0.25, -$xedge)}]
    set x2 [expr {min($x2 + 0.25, $xedge)}]
    rect m3 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# crossing at the axis: nb turns on metal3, na bridges it on metal4
rect m3 -0.2 [expr {$yinner - 0.2}] 0.2 [expr {$youter + 0.2}]
via3 -0.9 $youter
via3 0.9 $yinner
rect m4 -1.15 [expr {$yinner - 0.25}] -0.65 [expr {$youter + 0.25}]
rect m4 -1.15 [expr {$yinner - 0.25}] 1.15 [expr {$yinner + 0.25}]

# wells, taps and supply straps
rect nwell -$xedge [expr {$pdiff_bottom - 0.6}] $xedge $ytop
tap n [expr {-$xedge + 0.3}] [expr {$yvdd - 0.3}] [expr {$xedge - 0.3}] [expr {$yvdd + 0.3}]
tap p [expr {-$xedge + 0.3}] [expr {$yvss - 0.3}] [expr {$xedge - 0.3}] [expr {$yvss + 0.3}]
rect m1 -$xedge [expr {$yvdd - 0.3}] $xedge [expr {$yvdd + 0.3}]
rect m1 -$xedge [expr {$yvss - 0.3}] $xedge [expr {$yvss + 0.3}]

pin VDD m1 -$xedge [expr {$yvdd - 0.3}] $xedge [expr {$yvdd + 0.3}]
pin VSS m1 -$xedge [expr {$yvss - 0.3}] $xedge [expr {$yvss + 0.3}]
pin A m3 -$xedge [expr {$track(A) - 0.2}] [expr {-$xedge + 0.5}] [expr {$track(A) + 0.2}]
pin B m3 [expr {$xedge - 0.5}] [expr {$track(B) - 0.2}] $xedge [expr {$track(B) + 0.2}]
pin CLK m2 [expr {$xclk - 0.2}] $ybottom [expr {$xclk + 0.2}] [expr {$ybottom + 0.5}]
pin PD m2 [expr {$xpd - 0.2}] $ybottom [expr {$xpd + 0.2}] [expr {$ybottom + 0.5}]

drcreport
gds write phase_det
quit -noprompt
