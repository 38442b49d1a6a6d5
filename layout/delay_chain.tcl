source [file join [file dirname [info script]] common shapes.tcl]

# metal1 from a lead to a supply strip
proc to_rail {x y1 y2} {
    rect m1 [expr {$x - 0.135}] [expr {min($y1, $y2)}] [expr {$x + 0.135}] [expr {max($y1, $y2)}]
}

# metal2 riser from y1 to y2, with a via onto the metal3 track at y2
proc riser {x y1 y2} {
    rect m2 [expr {$x - 0.2}] [expr {min($y1, $y2)}] [expr {$x + 0.2}] [expr {max($y1, $y2)}]
    via2 $x $y2
}

proc track {y x1 x2} {
    rect m3 [expr {$x1 - 0.25}] [expr {$y - 0.15}] [expr {$x2 + 0.25}] [expr {$y + 0.15}]
}

# the kit's sram macros hold a cell of this name on magic's search path: draw under another name
load chain_drawing

set right 23.0
set top 15.9

# rails: vss strap at the bottom, a vss strip over the timing row, vdd strap at the top
set y_vss 0.3
set y_strip 8.4
set y_vdd 15.4
tap p 0 [expr {$y_vss - 0.3}] $right [expr {$y_vss + 0.3}]
tap p 0 [expr {$y_strip - 0.3}] $right [expr {$y_strip + 0.3}]
tap n 0.2 [expr {$y_vdd - 0.3}] [expr {$right - 0.2}] [expr {$y_vdd + 0.3}]
rect m1 0 [expr {$y_vdd - 0.2}] $right [expr {$y_vdd + 0.2}]
rect nwell 0 11.6 $right $top

# timing row: starve device, switch, timing capacitor
set y_row 1.5
set x_stv 5.6
set x_sw 11.7
set reach [expr {$x_stv - 5.03}]
device MNSTV nfet_01v8 $x_stv $y_row w 0.42 l 10 nf 1
device MNSW nfet_01v8 $x_sw $y_row w 0.42 l 0.15 nf 1
rect m1 [expr {$x_stv + 5.03}] [expr {$y_row - 0.115}] [expr {$x_sw - 0.105}] [expr {$y_row + 0.115}]

# vctrl reaches the lower gate contact straight from the edge, between vss above and below
set y_vctrl [expr {$y_row - 0.485}]
via1 1.0 $y_vctrl
rect m2 0 [expr {$y_vctrl - 0.16}] 1.2 [expr {$y_vctrl + 0.16}]

# vss shield strip over the starve device, with its source on the left column
set y_shield [expr {$y_row + 1.2}]
tap p 0 [expr {$y_shield - 0.3}] [expr {$x_stv + 5.3}] [expr {$y_shield + 0.3}]
rect m1 0 [expr {$y_row - 0.21}] $reach [expr {$y_row + 0.21}]

# keepers, three 0.42/10 in series from det to vss, stacked over the shield
set y_keep(3) [expr {$y_shield + 1.2}]
set y_keep(2) [expr {$y_keep(3) + 1.6}]
set y_keep(1) [expr {$y_keep(2) + 1.6}]
foreach k {1 2 3} {
    device MNKEEP$k nfet_01v8 $x_stv $y_keep($k) w 0.42 l 10 nf 1
}
rect m1 0 [expr {$y_vss - 0.2}] 0.23 [expr {$y_keep(3) + 0.21}]
rect m1 0 [expr {$y_keep(2) - 0.21}] 0.23 [expr {$y_keep(1) + 0.21}]
foreach k {1 2 3} {
    rect m1 0 [expr {$y_keep($k) - 0.21}] $reach [expr {$y_keep($k) + 0.21}]
}
foreach k {2 3} {
    rect m1 [expr {$x_stv + 5.03}] [expr {$y_keep($k) - 0.21}] 11.23 [expr {$y_keep($k) + 0.21}]
}
rect m1 11.0 [expr {$y_keep(3) - 0.21}] 11.23 [expr {$y_keep(2) + 0.21}]
foreach k {2 3} {
    rect m1 [expr {$x_stv - 4.8}] [expr {$y_keep($k) + 0.37}] [expr {$x_stv + 4.8}] [expr {$y_keep([expr {$k - 1}]) - 0.37}]
}

# timing capacitor beside the switch: top plate is tim on metal4, bottom plate vss on metal3
set x_cap 18.35
set y_cap 4.2
lassign [mim CTIM 7 $x_cap $y_cap] cap_x1 cap_y1 cap_x2 cap_y2
rect m3 $cap_x1 [expr {$cap_y2 - 0.5}] $cap_x2 [expr {$y_strip + 0.25}]
foreach x {15.5 17.5 19.5 21.5} {
    via1 $x $y_strip
    via2 $x $y_strip
}
foreach x {21.6 22.4} {
    via1 $x $y_vss
    via2 $x $y_vss
}
rect m3 21.35 [expr {$y_vss - 0.25}] $cap_x2 [expr {$y_vss + 0.3}]

# tim from the switch drain to the top plate
set x_tim 12.45
rect m1 [expr {$x_sw + 0.105}] [expr {$y_row - 0.115}] [expr {$x_tim + 0.16}] [expr {$y_row + 0.115}]
via1 $x_tim $y_row
via2 $x_tim $y_row
via3 $x_tim $y_row
rect m4 $x_tim [expr {$y_row - 0.25}] 14.6 [expr {$y_row + 0.25}]
set y_switch_gate [expr {$y_row + 0.21 + 0.39 + 0.03}]
rect m1 [expr {$x_sw - 0.16}] [expr {$y_row - 0.21 - 0.39 - 0.13}] [expr {$x_sw + 0.16}] [expr {$y_row - 0.21 - 0.39 + 0.23}]
via1 $x_sw $y_switch_gate

# logic rows: nmos over the vss strip, pmos in the well, metal3 tracks between on which the risers land
set y_n 9.9
set y_p 13.4
set y_track(clkd) 11.4
set y_track(clkb) 12.2
set y_track(det) 13.0
set y_track(tim) 13.8
set y_track(detb) 14.6

# columns: pmos, nmos, their widths, the gate net, and what each lead does on the left and right
set columns {
    1.5  MPCK1 1.68 MNCK1 0.84 CLK  {rail drain} clkb
    4.0  MPCK2 0.84 MNCK2 0.42 clkb {drain rail} clkd
    6.5  MPRST 0.84 MNREGC 0.42 clkb {rail ptim} {}
    9.0  {}    0    MNREG 0.42 det  {regn ntim} {}
    13.5 MPDET 0.84 MNDET 0.42 tim  {drain detn} det
    16.0 {}    0    MNDETC 0.42 clkd {detn rail} {}
    18.5 MPOB1 0.84 MNOB1 0.42 det  {drain rail} detb
    21.0 MPOB2 0.84 MNOB2 0.42 detb {rail drain} OUT
}
foreach {x pname pw nname nw gate leads output} $columns {
    set ygn [small $nname nfet_01v8 $x $y_n $nw 0.15]
    set ygp $ygn
    if {$pname ne ""} {
        set pl [expr {$pname eq "MPDET" ? 1.0 : 0.15}]
        set ygp [small $pname pfet_01v8 $x $y_p $pw $pl]
    }
    if {$gate eq "CLK"} {
        rect m2 [expr {$x - 0.2}] $ygn [expr {$x + 0.2}] $ygp
    } else {
        set yt $y_track($gate)
        rect m2 [expr {$x - 0.2}] $ygn [expr {$x + 0.2}] [expr {max($ygp, $yt)}]
        via2 $x $yt
    }
    foreach side {-1 1} lead $leads {
        set xl [expr {$x + 0.75 * $side}]
        switch $lead {
            rail {
                to_rail $xl $y_n $y_strip
                if {$pname ne ""} { to_rail $xl $y_p $y_vdd }
            }
            drain {
                via1 $xl $y_n
                via1 $xl $y_p
                rect m2 [expr {$xl - 0.2}] $y_n [expr {$xl + 0.2}] $y_p
                if {$output eq "OUT"} {
                    rect m2 $xl [expr {$y_track(det) - 0.2}] $right [expr {$y_track(det) + 0.2}]
                } else {
                    riser $xl $y_n $y_track($output)
                }
            }
            ptim {
                via1 $xl $y_p
                riser $xl $y_p $y_track(tim)
            }
            ntim {
                via1 $xl $y_n
                riser $xl $y_n $y_track(tim)
            }
        }
    }
}

# series nodes of the two stacks on metal1
rect m1 7.25 [expr {$y_n - 0.115}] 8.25 [expr {$y_n + 0.115}]
rect m1 14.25 [expr {$y_n - 0.115}] 15.25 [expr {$y_n + 0.115}]

# the detector pull-up's source leaves clear of its wide gate contact
rect m1 14.41 [expr {$y_p - 0.115}] 14.735 [expr {$y_p + 0.115}]
to_rail 14.6 $y_p $y_vdd

# risers from the timing row and keepers
set y_keep_gate [expr {$y_keep(1) + 0.485}]
via1 8.2 $y_keep_gate
riser 8.2 $y_keep_gate $y_track(detb)
via1 10.75 $y_keep(1)
riser 10.75 $y_keep(1) $y_track(det)
riser $x_sw $y_switch_gate $y_track(clkb)

# tracks
track $y_track(clkb) 2.25 11.7
track $y_track(clkd) 3.25 16.0
track $y_track(tim) 7.25 14.8
track $y_track(det) 9.0 18.5
track $y_track(detb) 8.2 21.0

# tim up from the top plate on metal4
set x_tim_up 14.8
via3 $x_tim_up $y_track(tim)
rect m4 [expr {$x_tim_up - 0.25}] [expr {$y_cap + 3.0}] [expr {$x_tim_up + 0.25}] $y_track(tim)

# clk in from the left edge to the first gate
rect m2 0 [expr {$y_track(clkb) - 0.2}] 1.7 [expr {$y_track(clkb) + 0.2}]

# ports
pin VDD m1 0 [expr {$y_vdd - 0.2}] 0.5 [expr {$y_vdd + 0.2}]
pin VSS m1 0.3 [expr {$y_vss - 0.2}] 0.8 [expr {$y_vss + 0.2}]
pin CLK m2 0 [expr {$y_track(clkb) - 0.2}] 0.4 [expr {$y_track(clkb) + 0.2}]
pin VCTRL m2 0 [expr {$y_vctrl - 0.16}] 0.4 [expr {$y_vctrl + 0.16}]
pin OUT m2 [expr {$right - 0.4}] [expr {$y_track(det) - 0.2}] $right [expr {$y_track(det) + 0.2}]

drcreport
cellname rename chain_drawing delay_chain
gds write delay_chain
quit -noprompt
