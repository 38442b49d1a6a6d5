source [file join [file dirname [info script]] common shapes.tcl]

load idac

set ytop 13.3
set ybottom -6.5
set ytap 12.6

# cascode: five 20 um fingers, sources on the idac bus below, drains on the steered bus above
set ycas -7.5
set yidac -19.0
device MCAS pfet_01v8 0 $ycas w 20 l 1 nf 5
rect m1 -3.06 2.705 3.06 2.935
for {set i 0} {$i <= 5} {incr i} {
    set x [expr {($i - 2.5) * 1.29}]
    via1 $x $ycas
    if {$i % 2 == 0} {
        rect m2 [expr {$x - 0.2}] [expr {$yidac - 0.2}] [expr {$x + 0.2}] $ycas
    } else {
        rect m2 [expr {$x - 0.2}] $ycas [expr {$x + 0.2}] 3.8
    }
}
rect m2 -3.425 [expr {$yidac - 0.2}] 3.425 [expr {$yidac + 0.2}]
rect m2 -2.135 3.6 3.425 4.0
via1 -2.8 2.965
rect m2 -4.6 2.805 -2.6 3.125
via2 -4.4 2.965
rect m3 -4.6 2.965 -4.2 $ytop

# steering pair, the out switch inside its own tap ring; no gate line crosses out
set ysw 7.5
set ygo [small MSWOUT pfet_01v8_lvt -2.5 $ysw 4 0.35]
set ygd [small MSWDUMP pfet_01v8_lvt 3.0 $ysw 4 0.35]
foreach x {-1.75 2.25} {
    via1 $x $ysw
    rect m2 [expr {$x - 0.2}] 3.8 [expr {$x + 0.2}] $ysw
}
via1 -3.25 $ysw
rect m2 -3.45 $ysw -3.05 $ytop
via1 3.75 $ysw
rect m2 3.55 $ysw 3.95 $ytop
tap n -5.1 3.5 0.1 4.1
tap n -5.1 10.9 0.1 11.5
tap n -5.1 3.5 -4.5 11.5
tap n -0.5 3.5 0.1 11.5

# switch gates to the driver tracks
set ytrack(enb) 2.5
set ytrack(en) 1.7
set ytrack(gdump) 0.9
set ytrack(gout) 0.1
rect m2 -2.7 $ygo -2.3 10.3
via2 -2.5 10.3
rect m3 -2.5 10.1 7.8 10.5
rect m3 7.4 $ytrack(gout) 7.8 10.5
rect m2 2.8 $ygd 3.2 11.2
via2 3.0 11.2
rect m3 3.0 11.0 8.6 11.4
rect m3 8.2 $ytrack(gdump) 8.6 11.4

# drivers: input buffer, then the cross-coupled nor pair
set yp 6.0
set yn -3.0
set columns {
    MINP1 MINN1 dac_en enb vdd
    MINP2 MINN2 enb en vdd
    MNOR1_PA MNOR1_NA en gout mid
    MNOR1_PB MNOR1_NB gdump gout out
    MNOR2_PA MNOR2_NA enb gdump mid
    MNOR2_PB MNOR2_NB gout gdump out
}
set k 0
foreach {pname nname gate ndrain pkind} $columns {
    set x [expr {11.0 + 2.5 * $k}]
    set ypg [small $pname pfet_01v8 $x $yp 0.84 0.15]
    set yng [small $nname nfet_01v8 $x $yn 0.42 0.15]
    rect m2 [expr {$x - 0.2}] $yng [expr {$x + 0.2}] $ypg
    if {$gate ne "dac_en"} { via2 $x $ytrack($gate) }

    # nmos: drain on the left to its track, source on the right down to the tap
    set xl [expr {$x - 0.75}]
    set xr [expr {$x + 0.75}]
    via1 $xl $yn
    rect m2 [expr {$xl - 0.2}] $yn [expr {$xl + 0.2}] $ytrack($ndrain)
    via2 $xl $ytrack($ndrain)
    rect m1 [expr {$xr - 0.135}] -5.5 [expr {$xr + 0.135}] $yn

    # pmos
    switch $pkind {
        vdd {
            via1 $xl $yp
            rect m2 [expr {$xl - 0.2}] $ytrack($ndrain) [expr {$xl + 0.2}] $yp
            rect m1 [expr {$xr - 0.135}] $yp [expr {$xr + 0.135}] $ytap
        }
        mid {
            rect m1 [expr {$xl - 0.135}] $yp [expr {$xl + 0.135}] $ytap
            rect m1 $xr [expr {$yp - 0.115}] [expr {$x + 2.5 - 0.75}] [expr {$yp + 0.115}]
        }
        out {
            via1 $xr $yp
            rect m2 [expr {$xr - 0.2}] $ytrack($ndrain) [expr {$xr + 0.2}] $yp
            via2 $xr $ytrack($ndrain)
        }
    }
    incr k
}
set xlast [expr {11.0 + 2.5 * 5}]
rect m3 10.0 [expr {$ytrack(enb) - 0.2}] [expr {11.0 + 2.5 * 4 + 0.25}] [expr {$ytrack(enb) + 0.2}]
rect m3 12.5 [expr {$ytrack(en) - 0.2}] [expr {11.0 + 2.5 * 2 + 0.25}] [expr {$ytrack(en) + 0.2}]
rect m3 7.4 [expr {$ytrack(gout) - 0.2}] [expr {$xlast + 0.25}] [expr {$ytrack(gout) + 0.2}]
rect m3 8.2 [expr {$ytrack(gdump) - 0.2}] [expr {$xlast + 1.0}] [expr {$ytrack(gdump) + 0.2}]
rect m2 10.8 $ybottom 11.2 -2.37

# wells and taps
rect nwell -6.0 [expr {$yidac - 2.2}] 7.0 [expr {$ytop - 0.1}]
tap n -4.5 [expr {$yidac - 1.6}] 4.5 [expr {$yidac - 1.0}]
rect nwell 7.0 3.8 [expr {$xlast + 2.0}] [expr {$ytop - 0.1}]
tap n -5.4 [expr {$ytap - 0.3}] [expr {$xlast + 1.4}] [expr {$ytap + 0.3}]
tap p 9.0 -5.8 [expr {$xlast + 1.4}] -5.2

pin VDD m1 -5.0 [expr {$ytap - 0.2}] -4.5 [expr {$ytap + 0.2}]
pin VSS m1 9.5 -5.7 10.0 -5.3
pin IDAC m2 -3.0 [expr {$yidac - 0.2}] -2.5 [expr {$yidac + 0.2}]
pin VCASP m3 -4.6 [expr {$ytop - 0.5}] -4.2 $ytop
pin OUT m2 -3.45 [expr {$ytop - 0.5}] -3.05 $ytop
pin DUMP m2 3.55 [expr {$ytop - 0.5}] 3.95 $ytop
pin DAC_EN m2 10.8 $ybottom 11.2 [expr {$ybottom + 0.5}]

drcreport
gds write idac
quit -noprompt
