source [file join [file dirname [info script]] common shapes.tcl]

drc off
gds readonly true
foreach cell {integrator idac bias delay_chain phase_det} {
    gds read $cell.gds
}
load cuspa_channel -force

# a leaf cell placed with its own origin at (x, y)
proc leaf {cell instance x y {orientation 0}} {
    box 0um 0um 0um 0um
    getcell $cell $orientation child 0 0 parent [um $x] [um $y]
    identify $instance
    select clear
}

# a metal1 rail carried out of a leaf's edge to x, up to metal `top` there, and on that metal to a strap at y_strap
proc rail_tap {y edge x width top y_strap} {
    set way [expr {$x < $edge ? -1 : 1}]
    hbar m1 $y $edge [expr {$x + $way * 0.3}] $width
    stack $x $y 1 $top
    vbar m$top $x $y_strap $y [expr {$top == 5 ? 1.6 : 0.5}]
}

# leaf origins; the comparator is mirror-symmetric about x = axis
set xbias 42.0
set ybias 257.0
set xint 42.0
set yint 330.0
set xdac 298.75
set ydac 296.2
set axis 400.0
set ychain 354.0
set xchain_a 352.0
set xchain_b [expr {2 * $axis - $xchain_a}]
set yphase 369.6

leaf bias xbias $xbias $ybias
leaf integrator xintegrator $xint $yint
leaf idac xidac $xdac $ydac
leaf delay_chain xchain_a $xchain_a $ychain
leaf delay_chain xchain_b $xchain_b $ychain h
leaf phase_det xphase $axis $yphase v

# edges and supply rings: vss inside, vdd outside, so that neither crosses the other on metal5
set left 0.0
set right 470.0
set bottom 0.0
set top 545.0
set vss_left 9.5
set vdd_left 3.5
set vss_top 537.5
set vdd_top 543.5
set vss_right 458.5
set vdd_right 464.5
set strap 3.0

vbar m5 $vdd_left $bottom $top $strap
vbar m5 $vss_left $bottom [expr {$vss_top + 1.5}] $strap
hbar m5 $vdd_top $vdd_left $vdd_right $strap
hbar m5 $vss_top $vss_left $vss_right $strap
vbar m5 $vdd_right 307.5 $top $strap
vbar m5 $vss_right 290.0 [expr {$vss_top + 1.5}] $strap

# integrator tracks in leaf coordinates; its rails are 1 um wide
set track(VDD) -9.0
set track(VSS) -7.0
set track(VCM) 9.0
set track(IN) 10.0
set track(IBOTA) 11.0
set track(INT_RST) 15.0
set track(VINT) 18.0
set track(RANGE_HI) 19.0
set int_left [expr {$xint - 0.15}]
set int_right [expr {$xint + 305.9}]
foreach net {VDD VSS VCM IN IBOTA INT_RST VINT RANGE_HI} {
    set y($net) [expr {$yint + $track($net)}]
}

# integrator supplies from the left rings
hbar m2 $y(VDD) $vdd_left [expr {$xint - 0.5}] 1.0
stack $vdd_left $y(VDD) 2 5
hbar m2 $y(VSS) $vss_left [expr {$xint - 0.5}] 1.0
stack $vss_left $y(VSS) 2 5

# bias supplies: the top n-tap strip and the p-tap strip above the vcasp and ibota buses
set bias_vdd_y [expr {$ybias + 11.24}]
set bias_vss_y [expr {$ybias - 47.5}]
hbar m1 $bias_vdd_y $vdd_left [expr {$xbias - 11.0}] 0.48
stack $vdd_left $bias_vdd_y 1 5
hbar m1 $bias_vss_y $vss_left [expr {$xbias - 11.0}] 0.5
stack $vss_left $bias_vss_y 1 5

# analog pins on the left edge, straight from the integrator's tracks
foreach net {VCM IN VINT} {
    hbar m2 $y($net) $left $int_left 0.3
}

# ibota rises over the bias array from its bus to the integrator's track
set x_ibota [expr {$xbias - 5.0}]
set y_ibota_bus [expr {$ybias - 49.5}]
stack $x_ibota $y_ibota_bus 3 4
vbar m4 $x_ibota $y_ibota_bus $y(IBOTA) 0.5
stack $x_ibota $y(IBOTA) 2 4
hbar m2 $y(IBOTA) $x_ibota $int_left 0.3

# range_hi leaves the bias at its lower left and rises outside it
set y_range [expr {$ybias - 241.0}]
set x_range 21.0
hbar m4 $y_range $left [expr {$xbias + 18.5}] 0.5
vbar m4 $x_range $y_range $y(RANGE_HI) 0.5
stack $x_range $y(RANGE_HI) 2 4
hbar m2 $y(RANGE_HI) $x_range $int_left 0.3

# iref runs from the bias trunk along the bottom of the channel to the left edge
set x_iref [expr {$xbias + 253.0}]
set y_iref [expr {$ybias + 14.0}]
vbar m4 $x_iref [expr {$ybias + 11.0}] $y_iref 0.5
stack $x_iref $y_iref 3 4
hbar m3 $y_iref $left $x_iref 0.5

# idac: its current from the bias trunk straight below, cascode bias over the array from the vcasp bus
set x_idac [expr {$xbias + 254.0}]
set y_idac_pin [expr {$ydac - 20.0}]
vbar m4 $x_idac [expr {$ybias + 11.0}] $y_idac_pin 0.5
stack $x_idac $y_idac_pin 2 4
vbar m2 $x_idac $y_idac_pin [expr {$ydac - 18.9}] 0.4

set x_vcasp [expr {$xbias + 190.0}]
set y_vcasp_bus [expr {$ybias - 50.5}]
set y_vcasp [expr {$ydac + 5.0}]
set x_vcasp_pin [expr {$xdac - 4.4}]
stack $x_vcasp $y_vcasp_bus 3 4
vbar m4 $x_vcasp $y_vcasp_bus $y_vcasp 0.5
hbar m4 $y_vcasp $x_vcasp $x_vcasp_pin 0.5
via3 $x_vcasp_pin $y_vcasp

# idac supplies from the right rings, under the vss ring on metal4
set y_dac_vdd [expr {$ydac + 12.6}]
set x_dac_edge [expr {$xdac + 24.9}]
hbar m1 $y_dac_vdd [expr {$x_dac_edge - 1.0}] [expr {$x_dac_edge + 1.8}] 0.4
stack [expr {$x_dac_edge + 1.5}] $y_dac_vdd 1 4
hbar m4 $y_dac_vdd [expr {$x_dac_edge + 1.5}] $vdd_right 0.5
via4 $vdd_right $y_dac_vdd
set y_dac_vss [expr {$ydac - 5.0}]
rect m1 [expr {$x_dac_edge - 1.0}] [expr {$y_dac_vss - 0.5}] [expr {$x_dac_edge + 2.2}] [expr {$y_dac_vss + 0.5}]
stack [expr {$x_dac_edge + 1.7}] $y_dac_vss 1 4
hbar m4 $y_dac_vss [expr {$x_dac_edge + 1.7}] $vss_right 0.5
via4 $vss_right $y_dac_vss

# summing node: the pedestal rises from inside the bias, the idac output joins, and the trunk ends at the
# integrator's right end, away from the clock
set x_iped [expr {$xbias + 132.755}]
set y_iped [expr {$ybias - 54.75}]
set y_in [expr {$yint - 14.0}]
set x_in [expr {$int_right + 1.6}]
set x_out [expr {$xdac - 3.25}]
stack $x_iped $y_iped 2 4
vbar m4 $x_iped $y_iped $y_in 0.5
stack $x_iped $y_in 3 4
hbar m3 $y_in $x_iped $x_in 0.5
vbar m2 $x_out [expr {$ydac + 13.0}] $y_in 0.4
via2 $x_out $y_in
vbar m3 $x_in $y_in $y(IN) 0.5
via2 $x_in $y(IN)
hbar m2 $y(IN) $int_right $x_in 0.3

# dump and dac_en to the right edge
set x_dump [expr {$xdac + 3.75}]
set y_dump [expr {$ydac + 15.3}]
vbar m2 $x_dump [expr {$ydac + 13.0}] $y_dump 0.4
via2 $x_dump $y_dump
hbar m3 $y_dump $x_dump $right 0.5
set x_enable [expr {$xdac + 11.0}]
set y_enable [expr {$ybias + 16.0}]
vbar m2 $x_enable [expr {$ydac - 6.3}] $y_enable 0.4
via2 $x_enable $y_enable
hbar m3 $y_enable $x_enable $right 0.5

# int_rst to the right edge below the comparator
hbar m2 $y(INT_RST) $int_right $right 0.3

# vint to chain a's control input, vref to chain b's, each from outside the pair
set x_vint [expr {$int_right + 1.1}]
set y_ctrl [expr {$ychain + 1.015}]
hbar m2 $y(VINT) $int_right $x_vint 0.3
via2 $x_vint $y(VINT)
vbar m3 $x_vint $y(VINT) $y_ctrl 0.5
via2 $x_vint $y_ctrl
hbar m2 $y_ctrl $x_vint [expr {$xchain_a + 0.6}] 0.32
hbar m2 $y_ctrl [expr {$xchain_b - 0.6}] $right 0.32

# comparator: each side is drawn once and mirrored about the axis, which keeps the two arrivals equal
set y_clk [expr {$ychain + 19.0}]
set y_pd [expr {$ychain + 22.0}]
set y_cmp_vss [expr {$ychain - 3.5}]
set y_cmp_vdd [expr {$ychain + 25.0}]
set y_chain_vss [expr {$ychain + 0.3}]
set y_chain_vdd [expr {$ychain + 15.4}]
set y_phase_vdd [expr {$yphase - 10.75}]
set y_phase_vss $yphase
set y_arrival [expr {$yphase - 4.6}]
set y_chain_clk [expr {$ychain + 12.2}]
set y_out [expr {$ychain + 13.0}]

hbar m3 $y_clk [expr {$xchain_a - 4.0}] $right 0.5
hbar m4 $y_cmp_vdd [expr {$xchain_a - 1.75}] [expr {$vdd_right + 0.65}] 1.3
via4 $vdd_right $y_cmp_vdd
hbar m5 $y_cmp_vss [expr {$axis - 24.8}] $vss_right 1.6

foreach side {-1 1} {
    set outer [expr {$axis + $side * ($axis - $xchain_a)}]
    set inner [expr {$axis + $side * ($axis - $xchain_a - 23.0)}]
    set phase_edge [expr {$axis + $side * 20.8}]

    # clock into the chain's outer end from above
    set x_clk [expr {$outer + $side * 4.0}]
    hbar m2 $y_chain_clk $outer $x_clk 0.4
    via2 $x_clk $y_chain_clk
    vbar m3 $x_clk $y_chain_clk $y_clk 0.5

    # chain rails: vdd at the outer end, vss at the inner end
    set x_vdd [expr {$outer + $side * 1.5}]
    rail_tap $y_chain_vdd $outer $x_vdd 0.4 4 $y_cmp_vdd
    set x_vss [expr {$inner - $side * 2.0}]
    rail_tap $y_chain_vss $inner $x_vss 0.4 5 $y_cmp_vss

    # arrival from the chain's output to the detector's input
    set x_turn [expr {$inner - $side * 2.0}]
    hbar m2 $y_out $inner $x_turn 0.4
    via2 $x_turn $y_out
    vbar m3 $x_turn $y_out $y_arrival 0.5
    hbar m3 $y_arrival $x_turn $phase_edge 0.5

    # detector rails into both gaps
    set x_pvdd [expr {$phase_edge + $side * 1.2}]
    rail_tap $y_phase_vdd $phase_edge $x_pvdd 0.6 4 $y_cmp_vdd
    set x_pvss [expr {$inner - $side * 1.0}]
    rail_tap $y_phase_vss $phase_edge $x_pvss 0.6 5 $y_cmp_vss
}

# detector clock and decision, both facing up
set x_phase_clk [expr {$axis - 1.3}]
set x_pd [expr {$axis + 0.55}]
vbar m2 $x_phase_clk [expr {$yphase - 0.2}] $y_clk 0.4
via2 $x_phase_clk $y_clk
vbar m2 $x_pd [expr {$yphase - 0.2}] $y_pd 0.4
via2 $x_pd $y_pd
hbar m3 $y_pd $x_pd $right 0.5

# pins
pin VDD m5 [expr {$vdd_left - 1.5}] $bottom [expr {$vdd_left + 1.5}] [expr {$bottom + 1.0}]
pin VSS m5 [expr {$vss_left - 1.5}] $bottom [expr {$vss_left + 1.5}] [expr {$bottom + 1.0}]
pin VCM m2 $left [expr {$y(VCM) - 0.15}] [expr {$left + 0.5}] [expr {$y(VCM) + 0.15}]
pin IN m2 $left [expr {$y(IN) - 0.15}] [expr {$left + 0.5}] [expr {$y(IN) + 0.15}]
pin VINT m2 $left [expr {$y(VINT) - 0.15}] [expr {$left + 0.5}] [expr {$y(VINT) + 0.15}]
pin IREF m3 $left [expr {$y_iref - 0.25}] [expr {$left + 0.5}] [expr {$y_iref + 0.25}]
pin RANGE_HI m4 $left [expr {$y_range - 0.25}] [expr {$left + 0.5}] [expr {$y_range + 0.25}]
pin DAC_EN m3 [expr {$right - 0.5}] [expr {$y_enable - 0.25}] $right [expr {$y_enable + 0.25}]
pin VDUMP m3 [expr {$right - 0.5}] [expr {$y_dump - 0.25}] $right [expr {$y_dump + 0.25}]
pin INT_RST m2 [expr {$right - 0.5}] [expr {$y(INT_RST) - 0.15}] $right [expr {$y(INT_RST) + 0.15}]
pin VREF m2 [expr {$right - 0.5}] [expr {$y_ctrl - 0.16}] $right [expr {$y_ctrl + 0.16}]
pin CLK m3 [expr {$right - 0.5}] [expr {$y_clk - 0.25}] $right [expr {$y_clk + 0.25}]
pin PD m3 [expr {$right - 0.5}] [expr {$y_pd - 0.25}] $right [expr {$y_pd + 0.25}]

drcreport
select top cell
gds write cuspa_channel
lef write cuspa_channel -hide
quit -noprompt
