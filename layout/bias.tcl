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

# unit array: rows a to c from the top, columns 1 to 11; each unit is three 2/18 devices in series
set plan {
    a {DUM DAC DAC DAC DAC REF DAC DAC DAC DAC DUM}
    b {LEGB DAC DAC DAC DAC DAC DAC DAC DAC DAC LEGP}
    c {DUM DAC DAC DAC DAC REF DAC DAC DAC DAC DUM}
}
set column_pitch 20.0
set device_pitch 3.3
set row_pitch 13.2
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
    set tap($name) [expr {$y - 1.485 - 0.9}]
    for {set column 1} {$column <= 11} {incr column} {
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
        set net [expr {$kind eq "DAC" ? "idac" : "other"}]
        rect m1 [expr {$x + $bar0}] [expr {$y + 2 * $device_pitch}] [expr {$x + $bar1}] [expr {$bus($net,$name) + 0.2}]
        via1 [expr {$x + $bar}] $bus($net,$name)
    }
    incr row
}

# array well, tap ring and strips
set left [expr {-$half - 2.5}]
set right [expr {10 * $column_pitch + $half + 2.5}]
set array_top [expr {$bus(other,a) + 1.1}]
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
to_trunk [expr {5 * $column_pitch + $bar}] $bus(other,a) refd
to_trunk [expr {5 * $column_pitch + $bar}] $bus(other,c) refd
to_trunk [expr {10 * $column_pitch + $bar}] $bus(other,b) npd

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
box 0um 0um 0um 0um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CSTART w 8 l 8
select cell CSTART
set b [box values]
set cw [expr {([lindex $b 2] - [lindex $b 0]) * $scale}]
set ch [expr {([lindex $b 3] - [lindex $b 1]) * $scale}]
move to [um 3.0] [um [expr {$ybus(su) + 0.1 - $ch}]]
select clear
set ycap [expr {$ybus(su) + 0.1 - $ch / 2.0}]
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

# trunks
rect m4 [expr {$trunk(iref) - 0.25}] $ybus(iref) [expr {$trunk(iref) + 0.25}] $array_top
rect m4 [expr {$trunk(idac) - 0.25}] $bus(idac,c) [expr {$trunk(idac) + 0.25}] $array_top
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

drcreport
gds write bias
quit -noprompt
