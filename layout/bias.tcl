source [file join [file dirname [info script]] common shapes.tcl]

# p tap ring, 0.6 um wide
proc pring {x1 y1 x2 y2} {
    tap p $x1 $y1 $x2 [expr {$y1 + 0.6}]
    tap p $x1 [expr {$y2 - 0.6}] $x2 $y2
    tap p $x1 $y1 [expr {$x1 + 0.6}] $y2
    tap p [expr {$x2 - 0.6}] $y1 $x2 $y2
}

# source and drain leads of a one-finger device: a metal1 bar beside the strip on side -1 or 1
proc lead_x {x l side} { return [expr {$x + $side * ($l / 2.0 + 0.265)}] }
proc lead {x l side y1 y2} {
    set xa [expr {$x + $side * ($l / 2.0 + 0.13)}]
    set xb [expr {$x + $side * ($l / 2.0 + 0.40)}]
    rect m1 [expr {min($xa, $xb)}] [expr {min($y1, $y2)}] [expr {max($xa, $xb)}] [expr {max($y1, $y2)}]
}

# via above the top gate contact of a one-finger device; returns its height
proc gate_via {x y w kind} {
    set top [expr {$kind eq "nfet" ? 0.39 : 0.435}]
    set yv [expr {$y + $w / 2.0 + $top + 0.03}]
    via1 $x $yv
    return $yv
}

load bias

# unit array: rows a to c from the top, columns 1 to 13; each unit is three 2/18 devices in series
set plan {
    a {DUM DAC DAC CPY DAC DAC REF DAC DAC CPY DAC DAC DUM}
    b {LEGB DAC DAC DAC CPY DAC DAC DAC CPY DAC DAC DAC LEGP}
    c {DUM DAC DAC CPY DAC DAC REF DAC DAC CPY DAC DAC DUM}
}
set columns 13
set column_pitch 20.0
set device_pitch 3.3
set row_pitch 14.0
set half [expr {18 / 2.0}]
set bar0 [expr {$half + 0.13}]
set bar1 [expr {$half + 0.40}]
set bar [expr {($bar0 + $bar1) / 2.0}]

# bus tracks above each row, tap strip below it
set row 0
foreach {name kinds} $plan {
    set y [expr {-$row * $row_pitch}]
    set top [expr {$y + 2 * $device_pitch + 1.485}]
    set bus(idac,$name) [expr {$top + 0.7}]
    set bus(other,$name) [expr {$top + 1.5}]
    set bus(cpy,$name) [expr {$top + 2.3}]
    set tap($name) [expr {$y - 1.485 - 0.9}]
    for {set column 1} {$column <= $columns} {incr column} {
        set kind [lindex $kinds [expr {$column - 1}]]
        set x [expr {($column - 1) * $column_pitch}]
        for {set k 0} {$k < 3} {incr k} {
            device M${kind}_[string toupper $name][format %02d $column]_[expr {$k + 1}] pfet_01v8 \
                $x [expr {$y + $k * $device_pitch}] w 2 l 18 nf 1
        }
        # gate bands between the devices
        for {set k 0} {$k < 2} {incr k} {
            rect m1 [expr {$x - $half + 0.02}] [expr {$y + $k * $device_pitch + 1.205}] \
                [expr {$x + $half - 0.02}] [expr {$y + ($k + 1) * $device_pitch - 1.205}]
        }
        # series nodes, source lead down to the tap strip
        rect m1 [expr {$x + $bar0}] $y [expr {$x + $bar1}] [expr {$y + $device_pitch}]
        rect m1 [expr {$x - $bar1}] [expr {$y + $device_pitch}] [expr {$x - $bar0}] [expr {$y + 2 * $device_pitch}]
        rect m1 [expr {$x - $bar1}] $tap($name) [expr {$x - $bar0}] $y
        if {$kind eq "DUM"} {
            rect m1 [expr {$x - $bar1}] [expr {$y - 1.435}] [expr {$x + $bar1}] [expr {$y + 2 * $device_pitch + 1.435}]
            continue
        }
        # gates onto the row's iref lines
        for {set k 0} {$k < 2} {incr k} {
            via1 $x [expr {$y + $k * $device_pitch + $device_pitch / 2.0}]
        }
        # drain lead up to its bus
        set net [switch $kind {DAC {concat idac} CPY {concat cpy} default {concat other}}]
        rect m1 [expr {$x + $bar0}] [expr {$y + 2 * $device_pitch}] [expr {$x + $bar1}] [expr {$bus($net,$name) + 0.2}]
        via1 [expr {$x + $bar}] $bus($net,$name)
    }
    incr row
}

# array well, tap ring and strips
set left [expr {-$half - 2.5}]
set right [expr {($columns - 1) * $column_pitch + $half + 2.5}]
set array_top [expr {$bus(cpy,a) + 1.1}]
set array_bottom [expr {$tap(c) - 0.3}]
rect nwell [expr {$left - 0.6}] [expr {$array_bottom - 0.6}] [expr {$right + 0.6}] [expr {$array_top + 0.6}]
foreach name {a b c} { tap n $left [expr {$tap($name) - 0.3}] $right [expr {$tap($name) + 0.3}] }
tap n $left [expr {$array_top - 0.6}] $right $array_top
tap n $left $array_bottom [expr {$left + 0.6}] $array_top
tap n [expr {$right - 0.6}] $array_bottom $right $array_top

# m4 trunks on the right
set trunk(iref) [expr {$right + 1.5}]
set trunk(idac) [expr {$right + 2.5}]
set trunk(refd) [expr {$right + 3.5}]
set trunk(npd) [expr {$right + 4.5}]
set trunk(cpyd) [expr {$right + 5.5}]

proc to_trunk {x y net} {
    global trunk
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] $trunk($net) [expr {$y + 0.2}]
    via2 $trunk($net) $y
    via3 $trunk($net) $y
}

# buses and gate lines
set row 0
foreach {name kinds} $plan {
    set y [expr {-$row * $row_pitch}]
    set first [lsearch -not $kinds DUM]
    set x0 [expr {$first * $column_pitch}]
    to_trunk [expr {$x0 + $bar}] $bus(idac,$name) idac
    for {set k 0} {$k < 2} {incr k} {
        to_trunk $x0 [expr {$y + $k * $device_pitch + $device_pitch / 2.0}] iref
    }
    incr row
}
to_trunk [expr {6 * $column_pitch + $bar}] $bus(other,a) refd
to_trunk [expr {6 * $column_pitch + $bar}] $bus(other,c) refd
to_trunk [expr {12 * $column_pitch + $bar}] $bus(other,b) npd
foreach {name column} {a 4 b 5 c 4} {
    to_trunk [expr {($column - 1) * $column_pitch + $bar}] $bus(cpy,$name) cpyd
}

# nmos row under the array, drains down to metal3 buses, sources to the tap strip
set yn -40.0
set ysd -46.6
set ytap -47.5
set ybus(ibota) -49.5
set ybus(vcasp) -50.5
set ybus(iref) -51.5
set ybus(ppd) -52.5
set ybus(su) -53.5

proc nmos {name x w l} {
    global yn
    device $name nfet_01v8 $x $yn w $w l $l nf 1
}

proc drain_to_bus {x l side net} {
    global yn ysd ybus
    lead $x $l $side $yn [expr {$ysd - 0.2}]
    set xl [lead_x $x $l $side]
    via1 $xl $ysd
    rect m2 [expr {$xl - 0.2}] $ybus($net) [expr {$xl + 0.2}] $ysd
    via2 $xl $ybus($net)
    return $xl
}

proc source_to_vss {x l side} {
    global yn ytap
    lead $x $l $side $yn $ytap
}

# gate line over a group: metal2 from every gate via up to the line
proc gate_line {xs ys y1 y2} {
    foreach x $xs y $ys {
        rect m2 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $y2
    }
    rect m2 [expr {[lindex $xs 0] - 0.2}] $y1 [expr {[lindex $xs end] + 0.2}] $y2
}

# diode: drain bar up into the gate line
proc diode {x l w y} {
    global yn
    lead $x $l -1 $yn [expr {$y + 0.2}]
    via1 [lead_x $x $l -1] $y
    rect m2 [lead_x $x $l -1] [expr {$y - 0.2}] $x [expr {$y + 0.2}]
}

# nbd mirror: ibota and vcasp sinks, start-up sense, diode in the middle
set nbd_row {MIBOTA_1 ibota MNVCASP_1 vcasp MIBOTA_2 ibota MSENSE su MNB nbd MIBOTA_3 ibota MIBOTA_4 ibota MNVCASP_2 vcasp MIBOTA_5 ibota}
set xs {}
set ys {}
set i 0
set bus_ends(ibota) {}
set bus_ends(vcasp) {}
set bus_ends(su) {}
foreach {name net} $nbd_row {
    set x [expr {$i * 5.0}]
    nmos $name $x 2 4
    lappend xs $x
    lappend ys [gate_via $x $yn 2 nfet]
    source_to_vss $x 4 1
    if {$net eq "nbd"} {
        diode $x 4 2 [expr {$yn + 1.82}]
    } else {
        lappend bus_ends($net) [drain_to_bus $x 4 -1 $net]
    }
    incr i
}
gate_line $xs $ys [expr {$yn + 1.2}] [expr {$yn + 2.0}]

# bias leg into the nbd diode, brought down the left side
set xnbd -13.5
rect m2 $xnbd [expr {$bus(other,b) - 0.2}] [expr {$bar + 0.2}] [expr {$bus(other,b) + 0.2}]
via2 $xnbd $bus(other,b)
rect m3 [expr {$xnbd - 0.2}] [expr {$yn + 1.6}] [expr {$xnbd + 0.2}] $bus(other,b)
via2 $xnbd [expr {$yn + 1.6}]
rect m2 $xnbd [expr {$yn + 1.4}] 0 [expr {$yn + 1.8}]

# start-up boost
set xboost 45.5
nmos MBOOST $xboost 0.42 1
source_to_vss $xboost 1 1
lappend bus_ends(iref) [drain_to_bus $xboost 1 -1 iref]
set yg [gate_via $xboost $yn 0.42 nfet]
rect m2 [expr {$xboost - 0.2}] $ybus(su) [expr {$xboost + 0.2}] $yg
via2 $xboost $ybus(su)
lappend bus_ends(su) $xboost

# pedestal, first divider: ten 1/4 diode units around the 1/20 device
set xs {}
set ys {}
set pedestal {}
for {set i 1} {$i <= 5} {incr i} { lappend pedestal MPEDD_$i [expr {46.0 + 5.0 * $i}] 1 4 }
lappend pedestal MPEDN 84.8 1 20
for {set i 6} {$i <= 10} {incr i} { lappend pedestal MPEDD_$i [expr {68.6 + 5.0 * $i}] 1 4 }
foreach {name x w l} $pedestal {
    nmos $name $x $w $l
    lappend xs $x
    lappend ys [gate_via $x $yn $w nfet]
    source_to_vss $x $l 1
    if {$name eq "MPEDN"} {
        set bus_ends(ppd) [drain_to_bus $x $l -1 ppd]
    } else {
        diode $x $l $w [expr {$yn + 2.07}]
    }
}
gate_line $xs $ys [expr {$yn + 1.47}] [expr {$yn + 2.27}]

# pedestal input from leg p, down the npd trunk
set ynpd -37.0
rect m2 118.4 [expr {$yn + 2.27}] 118.8 $ynpd
via2 118.6 $ynpd
rect m3 118.6 [expr {$ynpd - 0.2}] $trunk(npd) [expr {$ynpd + 0.2}]
via3 $trunk(npd) $ynpd

# pedestal, second divider: two diodes around the output device, which has its own guard ring
set xs {}
set ys {}
foreach {name x w l} {MPEDE_1 126.0 12.8 8 MPEDS 142.9 1 20 MPEDE_2 159.8 12.8 8} {
    nmos $name $x $w $l
    lappend xs $x
    lappend ys [gate_via $x $yn $w nfet]
    if {$name ne "MPEDS"} {
        source_to_vss $x $l 1
        diode $x $l $w [expr {$yn + 7.22}]
    }
}
set ynpe0 [expr {$yn + 7.02}]
set ynpe1 [expr {$yn + 7.82}]
gate_line $xs $ys $ynpe0 $ynpe1
pring 131.4 [expr {$yn - 2.14}] 154.4 [expr {$yn + 2.14}]
rect m1 134.8 $ytap 135.2 [expr {$yn - 1.84}]
lead 142.9 20 1 $yn [expr {$yn - 1.84}]
set xiped [expr {142.9 - 10.145}]
via1 $xiped $yn
set yiped [expr {$ybus(su) - 1.5}]
rect m2 [expr {$xiped - 0.2}] $yiped [expr {$xiped + 0.2}] $yn

# tap ring of the nmos region
pring -11.5 [expr {$ytap - 0.3}] 165.6 -31.5

# metal3 buses
foreach net {ibota vcasp iref ppd su} {
    set xa [expr {[tcl::mathfunc::min {*}$bus_ends($net)] - 0.25}]
    set xb [expr {[tcl::mathfunc::max {*}$bus_ends($net)] + 0.25}]
    set bus_span($net) [list $xa $xb]
}
set bus_span(ibota) [list -11.0 [lindex $bus_span(ibota) 1]]
set bus_span(vcasp) [list -11.0 194.25]
set bus_span(iref) [list [lindex $bus_span(iref) 0] $trunk(iref)]
set bus_span(ppd) [list [lindex $bus_span(ppd) 0] 170.1]
set bus_span(su) [list 0.0 [lindex $bus_span(su) 1]]
foreach net {ibota vcasp iref ppd su} {
    rect m3 [lindex $bus_span($net) 0] [expr {$ybus($net) - 0.2}] [lindex $bus_span($net) 1] [expr {$ybus($net) + 0.2}]
}
via3 $trunk(iref) $ybus(iref)

# start-up capacitor under the su bus, top plate to vdd on metal4 up the left side
lassign [mim CSTART 8 3.0 [expr {$ybus(su) + 0.1}] nw] cap_x1 cap_y1 cap_x2 cap_y2
set ycap [expr {($cap_y1 + $cap_y2) / 2.0}]
rect m4 -11.45 [expr {$ycap - 1.0}] 5.0 [expr {$ycap + 1.0}]
rect m4 -11.45 [expr {$ycap - 1.0}] -10.95 -20.0
via3 -11.2 -20.0
via2 -11.2 -20.0
via1 -11.2 -20.0

# pmos corner under the right end of the array
rect nwell 167.0 -48.0 [expr {$right + 0.6}] [expr {$array_bottom - 0.6}]
set ystrip -36.5
tap n 167.6 [expr {$ystrip - 0.3}] $right [expr {$ystrip + 0.3}]
tap n [expr {$right - 0.6}] [expr {$ystrip - 0.3}] $right $array_bottom

# vcasp diode, two 0.5/20 in series
set xc 200.0
set xv 189.0
set yv1 -34.6
set yv2 -32.8
device MVCASP_1 pfet_01v8 $xv $yv1 w 0.5 l 20 nf 1
device MVCASP_2 pfet_01v8 $xv $yv2 w 0.5 l 20 nf 1
rect m1 [expr {$xv - 9.98}] [expr {$yv1 + 0.455}] [expr {$xv + 9.98}] [expr {$yv2 - 0.455}]
lead $xv 20 1 $yv1 $yv2
lead $xv 20 -1 $yv1 $ystrip
rect m1 [expr {$xv - 10.26}] [expr {$yv1 + 0.455}] [expr {$xv - 9.9}] $yv2
set yvc [expr {($yv1 + $yv2) / 2.0}]
via1 $xv $yvc
set yvr -37.5
rect m2 [expr {$xv - 0.2}] [expr {$yvr - 0.2}] [expr {$xv + 0.2}] $yvc
rect m2 [expr {$xv - 0.2}] [expr {$yvr - 0.2}] [expr {$xc + 0.2}] [expr {$yvr + 0.2}]
rect m2 193.8 $ybus(vcasp) 194.2 $yvr
via2 194.0 $ybus(vcasp)

# pedestal pmos mirror, gates and the diode on a line below
set yp -40.5
set xs {174.0 185.0}
device MPEDP_1 pfet_01v8 174.0 $yp w 2 l 8 nf 1
device MPEDP_2 pfet_01v8 185.0 $yp w 2 l 8 nf 1
foreach x $xs {
    lead $x 8 1 $yp $ystrip
    via1 $x [expr {$yp - 1.0 - 0.465}]
}
lead 174.0 8 -1 $yp -42.6
set xppd [lead_x 174.0 8 -1]
via1 $xppd -42.6
rect m2 [expr {$xppd - 0.2}] -42.8 185.2 -41.8
rect m2 [expr {$xppd - 0.2}] $ybus(ppd) [expr {$xppd + 0.2}] -42.6
via2 $xppd $ybus(ppd)
set xnpe [expr {185.0 - 4.145}]
via1 $xnpe $yp
rect m2 [expr {$xnpe - 0.2}] $yp [expr {$xnpe + 0.2}] $ynpe1
rect m2 145.0 $ynpe0 [expr {$xnpe + 0.2}] $ynpe1

# reference cascode: iref on the left strip, refd on the right, gate on vcasp
device MCASREF pfet_01v8 $xc $yp w 2 l 1 nf 1
set xi [expr {$xc - 0.645}]
via1 $xi $yp
rect m2 [expr {$xi - 0.2}] $yp [expr {$xi + 0.2}] -38.4
via2 $xi -38.4
rect m3 $xi -38.6 $trunk(iref) -38.2
via3 $trunk(iref) -38.4
set xr [expr {$xc + 0.645}]
via1 $xr $yp
rect m2 [expr {$xr - 0.2}] -43.2 [expr {$xr + 0.2}] $yp
via2 $xr -43.2
rect m3 $xr -43.4 $trunk(refd) -43.0
via3 $trunk(refd) -43.2
set yg [gate_via $xc $yp 2 pfet]
rect m2 [expr {$xc - 0.2}] $yg [expr {$xc + 0.2}] $yvr

# 8 uA range, high line: four added stacks around the diode stack, one column of taps between
# every two devices since a 88.8 um device is too tall for taps above and below alone
set yh -122.0
set pitch_h 20.5
set high_plan {A A D A A}
set yt_h -73.0
set yb_h -168.0
set y_hg -75.8
set y_ib -170.0

# tap column clear of the strips above and below, its metal1 running on to join them
proc tap_column {type x bottom top} {
    tap $type [expr {$x - 0.3}] [expr {$bottom + 0.7}] [expr {$x + 0.3}] [expr {$top - 0.7}]
    rect m1 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] $top
}
set s 0
foreach kind $high_plan {
    set w [expr {$kind eq "D" ? 24 : 88.8}]
    for {set k 0} {$k < 3} {incr k} {
        set x [expr {20.0 + (3 * $s + $k) * $pitch_h}]
        set name [expr {$kind eq "D" ? "MHREF_[expr {$k + 1}]" : "MHDAC_[expr {$s < 2 ? $s + 1 : $s}]_[expr {$k + 1}]"}]
        device $name pfet_01v8 $x $yh w $w l 18 nf 1
        set y1 [expr {$yh - $w / 2.0}]
        set y2 [expr {$yh + $w / 2.0}]
        lead $x 18 -1 $y1 $y2
        lead $x 18 1 $y1 $y2
        set yg [gate_via $x $yh $w pfet]
        rect m2 [expr {$x - 0.2}] $yg [expr {$x + 0.2}] [expr {$y_hg + 0.2}]

        # tap column on the left; inside the short diode stack it stops at the devices
        set xt [expr {$x - $pitch_h / 2.0}]
        if {$kind eq "D" && $k > 0} {
            tap n [expr {$xt - 0.3}] [expr {$y1 - 0.5}] [expr {$xt + 0.3}] [expr {$y2 + 0.5}]
        } else {
            tap_column n $xt $yb_h $yt_h
        }
        if {$k == 0} {
            rect m1 [expr {$xt - 0.2}] $y1 [expr {$x - $bar0}] $y2
        } else {
            # series node over the tap column on metal2
            set xl [lead_x [expr {$x - $pitch_h}] 18 1]
            set xr [lead_x $x 18 -1]
            foreach dy {-0.3 0.3} {
                set yv [expr {$yh + $dy * $w}]
                via1 $xl $yv
                via1 $xr $yv
                rect m2 [expr {$xl - 0.2}] [expr {$yv - 0.16}] [expr {$xr + 0.2}] [expr {$yv + 0.16}]
            }
        }
    }
    set xd [lead_x $x 18 1]
    if {$kind eq "A"} {
        set yv [expr {$yh - 0.4 * $w}]
        via1 $xd $yv
        rect m2 [expr {$xd - 0.2}] [expr {$y_ib - 0.2}] [expr {$xd + 0.2}] $yv
    } else {
        set x_hrefd $xd
        set y_hrefd [expr {$yh + $w / 2.0}]
    }
    incr s
}
set x_last [expr {20.0 + 14 * $pitch_h}]
set xt_right [expr {$x_last + $pitch_h / 2.0}]
tap_column n $xt_right $yb_h $yt_h
set xt_left [expr {20.0 - $pitch_h / 2.0}]
tap n [expr {$xt_left - 0.3}] [expr {$yb_h - 0.3}] [expr {$xt_right + 0.3}] [expr {$yb_h + 0.3}]
tap n [expr {$xt_left - 0.3}] [expr {$yt_h - 0.3}] [expr {$xt_right + 0.3}] [expr {$yt_h + 0.3}]
rect nwell [expr {$xt_left - 1.0}] [expr {$yb_h - 1.0}] [expr {$xt_right + 1.0}] [expr {$yt_h + 1.0}]
rect m2 [expr {$xt_left}] [expr {$y_hg - 0.2}] [expr {$xt_right}] [expr {$y_hg + 0.2}]
rect m2 [expr {$xt_left}] [expr {$y_ib - 0.2}] [expr {$xt_right}] [expr {$y_ib + 0.2}]

# small pmos above the diode stack, with a tap strip under them
set x_d0 [expr {20.0 + 6 * $pitch_h}]
set xt_d0 [expr {$x_d0 - $pitch_h / 2.0}]
tap n [expr {$xt_d0 + 0.8}] -106.3 [expr {$x_hrefd - 1.5}] -105.7
rect m1 $xt_d0 -106.2 [expr {$xt_d0 + 1.0}] -105.8

proc small {name kind x y w l} {
    device $name $kind $x $y w $w l $l nf 1
    set strip [expr {$l / 2.0 + 0.145}]
    set reach [expr {$l / 2.0 + 0.76}]
    rect m1 [expr {$x - $reach}] [expr {$y - 0.115}] [expr {$x - $strip}] [expr {$y + 0.115}]
    rect m1 [expr {$x + $strip}] [expr {$y - 0.115}] [expr {$x + $reach}] [expr {$y + 0.115}]
    set top [expr {[string match nfet* $kind] ? 0.39 : 0.435}]
    set yg [expr {$y + $w / 2.0 + $top + 0.03}]
    rect m1 [expr {$x - 0.16}] [expr {$y - $w / 2.0 - $top - 0.13}] [expr {$x + 0.16}] [expr {$y - $w / 2.0 - $top + 0.23}]
    via1 $x $yg
    return $yg
}
proc side {x l s} { return [expr {$x + $s * ($l / 2.0 + 0.6)}] }

# range switch to vdd: drain up to the high line, source down to the strip
set x_off [expr {$xt_d0 + 4.5}]
set y_off -95.0
set yg_off [small MHOFF pfet_01v8 $x_off $y_off 1 0.5]
set xa [side $x_off 0.5 -1]
via1 $xa $y_off
rect m2 [expr {$xa - 0.2}] $y_off [expr {$xa + 0.2}] $y_hg
set xb [side $x_off 0.5 1]
rect m1 [expr {$xb - 0.16}] -106.0 [expr {$xb + 0.16}] [expr {$y_off + 0.115}]

# copy cascode: cpyd in on the right, ncd out on the left, gate on vcasp
set x_cc [expr {$x_d0 + 5.0}]
set y_cc -100.0
set yg_cc [small MCASCPY pfet_01v8 $x_cc $y_cc 3 1]
set x_ncd [side $x_cc 1 -1]
set x_cpyd [side $x_cc 1 1]
via1 $x_ncd $y_cc
via2 $x_ncd $y_cc
via1 $x_cpyd $y_cc
via2 $x_cpyd $y_cc

# vcasp brought down on metal4 from its bus to the two cascode gates
set x_vc [expr {$x_d0 + 12.0}]
set y_vc -96.5
via3 $x_vc $ybus(vcasp)
rect m4 [expr {$x_vc - 0.25}] $y_vc [expr {$x_vc + 0.25}] $ybus(vcasp)
via3 $x_vc $y_vc
via2 $x_vc $y_vc
rect m2 [expr {$x_cc - 0.2}] $yg_cc [expr {$x_cc + 0.2}] [expr {$y_vc + 0.16}]
rect m2 [expr {$x_cc - 0.2}] [expr {$y_vc - 0.16}] $x_vc [expr {$y_vc + 0.16}]

# diode cascode: hrefd in on the right, hg out on the left
set x_ch [expr {$x_d0 + 28.0}]
set yg_ch [small MCASH pfet_01v8 $x_ch $y_cc 6 1]
set xa [side $x_ch 1 -1]
via1 $xa $y_cc
rect m2 [expr {$xa - 0.2}] $y_cc [expr {$xa + 0.2}] $y_hg
rect m1 [side $x_ch 1 1] [expr {$y_cc - 0.115}] [expr {$x_hrefd + 0.135}] [expr {$y_cc + 0.115}]
rect m1 [expr {$x_hrefd - 0.135}] $y_hrefd [expr {$x_hrefd + 0.135}] $y_cc
via2 $x_ch $yg_ch
rect m3 $x_vc [expr {$y_vc - 0.2}] $x_ch [expr {$y_vc + 0.2}]
rect m2 [expr {$x_ch - 0.2}] $yg_ch [expr {$x_ch + 0.2}] $y_vc
via2 $x_ch $y_vc

# high leg for the boost sense, its gate on the diode's middle gate line
set x_leg [expr {$x_d0 + $pitch_h}]
set y_leg -86.0
device MHLEG pfet_01v8 $x_leg $y_leg w 2 l 18 nf 1
gate_via $x_leg $y_leg 2 pfet
lead $x_leg 18 -1 -106.0 $y_leg
lead $x_leg 18 1 $y_leg [expr {$y_leg + 1.0}]
set x_hx [lead_x $x_leg 18 1]
via1 $x_hx $y_leg
via2 $x_hx $y_leg

# nmos turnaround, 1:2 in 50 um units laid out S D S S D S, with the lvt cascodes beside them
set yn2 -200.0
set yt_n -171.0
set yb_n -229.0
set y_ncd -173.0
set y_hsl -231.5
set y_ncl -233.0
set y_hs -177.0
set i 0
foreach kind {S D S S D S} {
    set x [expr {20.0 + 22.5 * $i}]
    set name [expr {$kind eq "D" ? "MNCD_$i" : "MNCS_$i"}]
    device $name nfet_01v8 $x $yn2 w 50 l 20 nf 1
    lead $x 20 -1 [expr {$yn2 - 25}] [expr {$yn2 + 25}]
    lead $x 20 1 [expr {$yn2 - 25}] [expr {$yn2 + 25}]
    set yg [gate_via $x $yn2 50 nfet]
    rect m2 [expr {$x - 0.2}] $yg [expr {$x + 0.2}] [expr {$y_ncd + 0.2}]
    set xt [expr {$x - 11.25}]
    tap_column p $xt $yb_n $yt_n
    rect m1 [expr {$xt - 0.2}] [expr {$yn2 - 25}] [expr {$x - 10.13}] [expr {$yn2 + 25}]
    set xd [lead_x $x 20 1]
    set yb [expr {$kind eq "D" ? $y_ncl : $y_hsl}]
    via1 $xd [expr {$yn2 - 15}]
    rect m2 [expr {$xd - 0.2}] $yb [expr {$xd + 0.2}] [expr {$yn2 - 15}]
    via2 $xd $yb
    incr i
}
tap_column p [expr {20.0 + 22.5 * 5 + 11.25}] $yb_n $yt_n
set x 149.75
foreach name {MNCDC MNCSC_1 MNCSC_2} {
    device $name nfet_01v8_lvt $x $yn2 w 40 l 1 nf 1
    lead $x 1 -1 [expr {$yn2 - 20}] [expr {$yn2 + 20}]
    lead $x 1 1 [expr {$yn2 - 20}] [expr {$yn2 + 20}]
    set yg [gate_via $x $yn2 40 nfet]
    rect m2 [expr {$x - 0.2}] $yg [expr {$x + 0.2}] [expr {$y_ncd + 0.2}]
    set xs [lead_x $x 1 -1]
    set xd [lead_x $x 1 1]
    set yb [expr {$name eq "MNCDC" ? $y_ncl : $y_hsl}]
    via1 $xs [expr {$yn2 - 10}]
    rect m2 [expr {$xs - 0.2}] $yb [expr {$xs + 0.2}] [expr {$yn2 - 10}]
    via2 $xs $yb
    via1 $xd [expr {$yn2 + 10}]
    if {$name eq "MNCDC"} {
        rect m2 [expr {$xd - 0.2}] [expr {$yn2 + 10}] [expr {$xd + 0.2}] $y_ncd
    } else {
        rect m2 [expr {$xd - 0.2}] [expr {$yn2 + 10}] [expr {$xd + 0.2}] $y_hs
        via2 $xd $y_hs
    }
    tap_column p [expr {$x + 3.0}] $yb_n $yt_n
    set x [expr {$x + 6.0}]
}
set xn_left [expr {20.0 - 11.25}]
set xn_right [expr {149.75 + 15.0}]
tap p [expr {$xn_left - 0.3}] [expr {$yb_n - 0.3}] [expr {$xn_right + 0.3}] [expr {$yb_n + 0.3}]
tap p [expr {$xn_left - 0.3}] [expr {$yt_n - 0.3}] [expr {$xn_right + 0.3}] [expr {$yt_n + 0.3}]
rect m2 [expr {20.0 - 0.2}] [expr {$y_ncd - 0.2}] [expr {161.75 + 0.2}] [expr {$y_ncd + 0.2}]
rect m3 [expr {20.0 + 10}] [expr {$y_hsl - 0.2}] [expr {161.75 - 0.5}] [expr {$y_hsl + 0.2}]
rect m3 [expr {20.0 + 22.5 + 10}] [expr {$y_ncl - 0.2}] [expr {149.75 - 0.5}] [expr {$y_ncl + 0.2}]
via2 $x_ncd $y_ncd
rect m3 [expr {$x_ncd - 0.2}] $y_ncd [expr {$x_ncd + 0.2}] $y_cc

# switch and boost row, fed by hs, hx and hg tracks on metal3
set ys -246.0
set y_track(hs) -236.0
set y_track(hx) -237.5
set y_track(hg) -239.0
set y_range -241.0
set y_suh -243.5
tap p 24.0 -251.3 82.0 -250.7
proc drop {net x y} {
    global y_track
    via2 $x $y_track($net)
    rect m2 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $y_track($net)
    via1 $x $y
}
proc to_strip {x y} { rect m1 [expr {$x - 0.16}] -251.0 [expr {$x + 0.16}] $y }

set yg [small MNHSW nfet_01v8 30.0 $ys 1 0.5]
drop hs [side 30.0 0.5 -1] $ys
drop hg [side 30.0 0.5 1] $ys
via2 30.0 $y_range
via3 30.0 $y_range
rect m2 29.8 $yg 30.2 $y_range

set yg [small MHXD nfet_01v8 40.0 $ys 2 4]
drop hx [side 40.0 4 -1] $ys
rect m2 [side 40.0 4 -1] [expr {$yg - 0.16}] 50.0 [expr {$yg + 0.16}]
to_strip [side 40.0 4 1] $ys

small MSENSEH nfet_01v8 50.0 $ys 2 4
to_strip [side 50.0 4 -1] $ys
set x_suh [side 50.0 4 1]
via1 $x_suh $ys
rect m2 [expr {$x_suh - 0.2}] $ys [expr {$x_suh + 0.2}] $y_suh
via2 $x_suh $y_suh

set yg [small MBOOSTH nfet_01v8 60.0 $ys 0.42 8]
drop hg [side 60.0 8 -1] $ys
to_strip [side 60.0 8 1] $ys
via2 60.0 $y_suh
rect m2 59.8 $yg 60.2 $y_suh

# boost capacitor: bottom plate on the suh line, top plate under the range_hi line
lassign [mim CBOOSTH 8 68.0 [expr {$y_range - 1.5}] nw] cap_x1 cap_y1 cap_x2 cap_y2
set xcap [expr {($cap_x1 + $cap_x2) / 2.0}]
set ycap [expr {($cap_y1 + $cap_y2) / 2.0}]
rect m3 $x_suh [expr {$y_suh - 0.2}] 69.0 [expr {$y_suh + 0.2}]
rect m3 68.0 [expr {$y_suh - 0.2}] 68.6 [expr {$ycap + 0.2}]
rect m4 [expr {$xcap - 1.0}] $ycap [expr {$xcap + 1.0}] $y_range

# the three tracks from their lines above
set x_hs_down 168.0
set x_hg_down 186.5
rect m3 [expr {155.75 + 0.765 - 0.2}] [expr {$y_hs - 0.2}] [expr {$x_hs_down + 0.2}] [expr {$y_hs + 0.2}]
rect m3 [expr {$x_hs_down - 0.2}] $y_track(hs) [expr {$x_hs_down + 0.2}] $y_hs
rect m3 [expr {[side 30.0 0.5 -1] - 0.2}] [expr {$y_track(hs) - 0.2}] [expr {$x_hs_down + 0.2}] [expr {$y_track(hs) + 0.2}]
rect m4 [expr {$x_hx - 0.25}] $y_track(hx) [expr {$x_hx + 0.25}] $y_leg
via3 $x_hx $y_leg
via3 $x_hx $y_track(hx)
rect m3 [expr {[side 40.0 4 -1] - 0.2}] [expr {$y_track(hx) - 0.2}] [expr {$x_hx + 0.2}] [expr {$y_track(hx) + 0.2}]
via2 $x_hg_down $y_hg
rect m3 [expr {$x_hg_down - 0.2}] $y_track(hg) [expr {$x_hg_down + 0.2}] $y_hg
rect m3 [expr {[side 30.0 0.5 1] - 0.2}] [expr {$y_track(hg) - 0.2}] [expr {$x_hg_down + 0.2}] [expr {$y_track(hg) + 0.2}]

# range_hi on metal4 from the vdd switch down to the row
via2 $x_off $yg_off
via3 $x_off $yg_off
rect m4 [expr {$x_off - 0.25}] $y_range [expr {$x_off + 0.25}] $yg_off
rect m4 18.0 [expr {$y_range - 0.25}] [expr {$x_off + 0.25}] [expr {$y_range + 0.25}]

# cpyd from its trunk, idac trunk down to the high bus
set y_cpyd -60.0
via3 $trunk(cpyd) $y_cpyd
rect m3 [expr {$x_cpyd - 0.2}] [expr {$y_cpyd - 0.2}] $trunk(cpyd) [expr {$y_cpyd + 0.2}]
rect m3 [expr {$x_cpyd - 0.2}] $y_cc [expr {$x_cpyd + 0.2}] $y_cpyd
via2 $trunk(idac) $y_ib
via3 $trunk(idac) $y_ib

# supplies of the new rows from the array's left tap and the nmos ring, down the left side
set x_vdd -15.5
set x_vss -17.5
via1 -11.2 -25.0
rect m2 $x_vdd -25.2 -11.2 -24.8
via2 $x_vdd -25.0
rect m3 [expr {$x_vdd - 0.2}] $yb_h [expr {$x_vdd + 0.2}] -25.0
foreach y [list $yt_h $yb_h] {
    via2 $x_vdd $y
    via1 $x_vdd $y
    rect m1 $x_vdd [expr {$y - 0.2}] $xt_left [expr {$y + 0.2}]
}
via1 -11.2 -40.0
rect m2 $x_vss -40.2 -11.2 -39.8
via2 $x_vss -40.0
rect m3 [expr {$x_vss - 0.2}] -251.0 [expr {$x_vss + 0.2}] -40.0
foreach {y x} [list $yb_n $xn_left $yt_n $xn_left -251.0 24.0] {
    via2 $x_vss $y
    via1 $x_vss $y
    rect m1 $x_vss [expr {$y - 0.2}] $x [expr {$y + 0.2}]
}

# trunks
rect m4 [expr {$trunk(iref) - 0.25}] $ybus(iref) [expr {$trunk(iref) + 0.25}] $array_top
rect m4 [expr {$trunk(idac) - 0.25}] $y_ib [expr {$trunk(idac) + 0.25}] $array_top
rect m4 [expr {$trunk(cpyd) - 0.25}] $y_cpyd [expr {$trunk(cpyd) + 0.25}] $bus(cpy,a)
rect m4 [expr {$trunk(refd) - 0.25}] -43.2 [expr {$trunk(refd) + 0.25}] $bus(other,a)
rect m4 [expr {$trunk(npd) - 0.25}] $ynpd [expr {$trunk(npd) + 0.25}] $bus(other,b)

# ports
pin VDD m1 0 [expr {$array_top - 0.5}] 1 [expr {$array_top - 0.1}]
pin VSS m1 0 [expr {$ytap - 0.2}] 1 [expr {$ytap + 0.2}]
pin IREF m4 [expr {$trunk(iref) - 0.25}] [expr {$array_top - 0.5}] [expr {$trunk(iref) + 0.25}] $array_top
pin IDAC m4 [expr {$trunk(idac) - 0.25}] [expr {$array_top - 0.5}] [expr {$trunk(idac) + 0.25}] $array_top
pin VCASP m3 -11.0 [expr {$ybus(vcasp) - 0.2}] -10.5 [expr {$ybus(vcasp) + 0.2}]
pin IBOTA m3 -11.0 [expr {$ybus(ibota) - 0.2}] -10.5 [expr {$ybus(ibota) + 0.2}]
pin IPED m2 [expr {$xiped - 0.2}] $yiped [expr {$xiped + 0.2}] [expr {$yiped + 0.5}]
pin RANGE_HI m4 18.0 [expr {$y_range - 0.25}] 18.5 [expr {$y_range + 0.25}]

drcreport
gds write bias
quit -noprompt
