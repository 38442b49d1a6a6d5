source [file join [file dirname [info script]] common shapes.tcl]

drc off
snap internal
load integrator -force

# channel of metal2 tracks above the device row, supply rails below it
set nets {tail outa mirror VCM IN IBOTA mid rst_on rst_off INT_RST comp compr VINT RANGE_HI hi_off hi_on kmid bank gho comph}
set index 0
foreach net $nets {
    set track($net) [expr {6.0 + $index}]
    incr index
}
set track(VSS) -7.0
set track(VDD) -9.0

set wire 0.3
set via1 0.36
set via2 0.4
set via3 0.5
set gap 2.4
set cursor 2.0

# metal1 from (x, y) to the net's track or rail
proc drop {net x y} {
    global track wire via1
    vwire m1 $x $y $track($net) $wire
    square via1 $x $track($net) $via1
}

# MOS device in the row; even diffusion columns are the source, odd ones the drain
proc mos {name device w l nf source gate drain body} {
    global cursor gap wire via1
    set params [list w $w l $l nf $nf guard 1 viagb 100]
    lassign [place $name $device $cursor 0 $params] left bottom right top
    set cursor [expr {$right + $gap}]
    set x [expr {($left + $right) / 2.0}]
    set pitch [expr {$l + 0.29}]
    set exit_left [expr {$left - 0.6}]
    set exit_right [expr {$right + 0.6}]

    # gate contacts on one metal1 bar, as tall as the generator's contact metal
    set above [expr {[string match p* $device] ? 0.205 : 0.16}]
    set gate_y1 [expr {$w / 2.0 + $above}]
    set gate_y2 [expr {$gate_y1 + 0.23}]
    set first [expr {(0.5 - $nf / 2.0) * $pitch + $x}]
    set last [expr {($nf / 2.0 - 0.5) * $pitch + $x}]
    set reach [expr {$nf == 1 ? 0.2 : 0.1}]
    rect m1 [expr {$first - $reach}] $gate_y1 [expr {$last + $reach}] $gate_y2
    drop $gate $x [expr {$gate_y1 + 0.15}]

    # the unused bottom contacts get the same bar, which keeps a short gate's contact above the minimum area
    rect m1 [expr {$first - $reach}] -$gate_y2 [expr {$last + $reach}] -$gate_y1

    if {$nf == 1} {
        set y_s 0
        hwire m1 0 $exit_left [expr {$x - $pitch / 2.0}] 0.23
        hwire m1 0 [expr {$x + $pitch / 2.0}] $exit_right 0.23
        drop $source $exit_left 0
        drop $drain $exit_right 0
    } else {
        set y_s [expr {-$w / 4.0}]
        set y_d [expr {$w / 4.0}]
        for {set k 0} {$k <= $nf} {incr k} {
            square via1 [expr {($k - $nf / 2.0) * $pitch + $x}] [expr {$k % 2 ? $y_d : $y_s}] $via1
        }
        hwire m2 $y_s $exit_left [expr {$nf / 2.0 * $pitch + $x}] $wire
        hwire m2 $y_d [expr {(1 - $nf / 2.0) * $pitch + $x}] $exit_right $wire
        square via1 $exit_left $y_s $via1
        square via1 $exit_right $y_d $via1
        drop $source $exit_left $y_s
        drop $drain $exit_right $y_d
    }

    # guard ring, through its bottom metal1
    set ring_y [expr {$bottom + 0.265}]
    if {$body eq $source} {
        hwire m1 $ring_y $exit_left $x 0.23
        vwire m1 $exit_left $ring_y $y_s $wire
    } else {
        drop $body $x $ring_y
    }
}

# bias mirror
mos MBD pfet_01v8 2 2 1 VDD IBOTA IBOTA VDD
mos MBT pfet_01v8 2 2 4 VDD IBOTA tail VDD
mos MBO pfet_01v8 2 2 12 VDD IBOTA VINT VDD
mos MBO2 pfet_01v8 10 2 15 VDD gho VINT VDD

# input pair, ABBA, each half in its own tail-tied ring
mos MPP_A pfet_01v8_lvt 5 4 2 tail VCM outa tail
mos MPN_A pfet_01v8_lvt 5 4 2 tail IN mirror tail
mos MPN_B pfet_01v8_lvt 5 4 2 tail IN mirror tail
mos MPP_B pfet_01v8_lvt 5 4 2 tail VCM outa tail

# mirror load, ABBA
mos MLP_A nfet_01v8 2 6 1 VSS mirror outa VSS
mos MLN_A nfet_01v8 2 6 1 VSS mirror mirror VSS
mos MLN_B nfet_01v8 2 6 1 VSS mirror mirror VSS
mos MLP_B nfet_01v8 2 6 1 VSS mirror outa VSS

# output sink, compensation switch, t-switch and its drivers
mos MO nfet_01v8 4 2 2 VSS outa VINT VSS
mos MCS nfet_01v8 1 0.5 1 compr rst_on comp VSS
mos MRO nfet_01v8 2 0.5 1 mid rst_on VINT VSS
mos MRI nfet_01v8 2 0.5 1 IN rst_on mid VSS
mos MRM nfet_01v8 2 0.5 1 VCM rst_off mid VSS
mos MDN1 nfet_01v8 0.42 0.15 1 VSS INT_RST rst_off VSS
mos MDN2 nfet_01v8 0.42 0.15 1 VSS rst_off rst_on VSS
mos MDP1 pfet_01v8 1 0.15 1 VDD INT_RST rst_off VDD
mos MDP2 pfet_01v8 1 0.15 1 VDD rst_off rst_on VDD

# range switches: source gate, 8 ua range c_c, bank t-switch and their drivers
mos MHS nfet_01v8 1 0.5 1 IBOTA hi_on gho VSS
mos MHU pfet_01v8 1 0.5 1 VDD hi_on gho VDD
mos MCH nfet_01v8 2 0.5 1 comph hi_on comp VSS
mos MKO nfet_01v8 2 0.5 1 kmid hi_on bank VSS
mos MKI nfet_01v8 2 0.5 1 IN hi_on kmid VSS
mos MKM nfet_01v8 2 0.5 1 VCM hi_off kmid VSS
mos MDN3 nfet_01v8 0.42 0.15 1 VSS RANGE_HI hi_off VSS
mos MDN4 nfet_01v8 0.42 0.15 1 VSS hi_off hi_on VSS
mos MDP3 pfet_01v8 1 0.15 1 VDD RANGE_HI hi_off VDD
mos MDP4 pfet_01v8 1 0.15 1 VDD hi_off hi_on VDD

# nulling resistor: four straight parts turned to lie along the row, joined in series at their ends
set params [list l 20 nx 4 snake 0 guard 1 viagr 100]
lassign [place RZ res_high_po_0p35 [expr {$cursor + 1.0}] 0 $params 1] left bottom right top
set x [expr {($left + $right) / 2.0}]
set near1 [expr {$x - 12.05}]
set near2 [expr {$x - 9.945}]
set far1 [expr {$x + 9.945}]
set far2 [expr {$x + 12.05}]
rect m1 $near1 -0.54 $near2 0.54
rect m1 $far1 0.29 $far2 1.37
rect m1 $far1 -1.37 $far2 -0.29
foreach {end net exit} [list 1.245 comp [expr {$left - 0.6}] -1.245 outa [expr {$left - 1.6}]] {
    hwire m1 $end $exit [expr {$near1 + 0.5}] $wire
    drop $net $exit $end
}
drop VSS $x [expr {$bottom + 0.265}]
set row_end [expr {$right + 2.0}]

# feedback and compensation capacitors: c_f in columns 0 to 4, reset c_c in 5 to 8, normal c_c at column 8 of
# row 1, 8 ua range c_c at column 9 of row 0
set pitch 23.5
set cap_x0 [expr {2.0 + 10.93}]
set cap_y0 [expr {$track(comph) + 16.5}]
set units {}
for {set column 0} {$column < 10} {incr column} {
    for {set row 0} {$row < 2} {incr row} {
        if {$column < 5} {
            set net IN
        } elseif {$column == 8 && $row == 1} {
            set net comp
        } elseif {$column == 9} {
            if {$row == 1} continue
            set net comph
        } else {
            set net compr
        }
        lappend units [list $column $row $net]
    }
}
set index 0
foreach unit $units {
    lassign $unit column row net
    set size [expr {$net eq "comp" ? 18 : 20}]
    set cx [expr {$cap_x0 + $column * $pitch}]
    set cy [expr {$cap_y0 + $row * $pitch}]
    mim C$index $size $cx $cy
    set plate($column,$row) [list [expr {$cx - 0.73}] [expr {$cy - $size / 2.0 + 0.2}] [expr {$cy + $size / 2.0 - 0.2}]]
    incr index
}

# bottom plates: one metal3 sheet
set sheet_x1 [expr {$cap_x0 - 10.93}]
set sheet_x2 [expr {$cap_x0 + 9 * $pitch + 10.93}]
set sheet_y1 [expr {$cap_y0 - 10.2}]
set sheet_y2 [expr {$cap_y0 + $pitch + 10.2}]
rect m3 $sheet_x1 $sheet_y1 $sheet_x2 $sheet_y2

# top plates: bridges between rows and a bar under row 0
set bar_y [expr {$sheet_y1 - 1.5}]
for {set column 0} {$column < 10} {incr column} {
    lassign $plate($column,0) px low0 high0
    if {$column < 8} {
        lassign $plate($column,1) px1 low1 high1
        vwire m4 $px $high0 $low1 1.0
    }
    vwire m4 $px $bar_y $low0 1.0
}
set bar_in_x2 [lindex $plate(4,0) 0]
set bar_compr_x1 [lindex $plate(5,0) 0]
set bar_compr_x2 [lindex $plate(8,0) 0]
hwire m4 $bar_y [lindex $plate(0,0) 0] $bar_in_x2 1.0
hwire m4 $bar_y $bar_compr_x1 $bar_compr_x2 1.0

# normal c_c top plate: out to the right of the array and down
lassign $plate(8,1) comp_x low high
set over_y [expr {$sheet_y2 + 1.5}]
set side_x [expr {$sheet_x2 + 1.5}]
vwire m4 $comp_x $high $over_y 1.0
hwire m4 $over_y $comp_x $side_x 1.0
vwire m4 $side_x $over_y $bar_y 1.0

# down to the channel on metal3
proc descend {net x y} {
    global track via2 via3
    square via3 $x $y $via3
    vwire m3 $x $y $track($net) 0.5
    square via2 $x $track($net) $via2
}
descend IN [lindex $plate(2,0) 0] $bar_y
descend compr [lindex $plate(6,0) 0] $bar_y
descend comph [lindex $plate(9,0) 0] $bar_y
descend comp $side_x $bar_y
set vint_x [expr {$sheet_x1 + 2.0}]
vwire m3 $vint_x $sheet_y1 $track(VINT) 0.5
square via2 $vint_x $track(VINT) $via2

# bank: 35 units of 28 um in four rows above the array
set bank_size 28
set bank_pitch 31.5
set bank_half_x [expr {$bank_size / 2.0 + 0.93}]
set bank_half_y [expr {$bank_size / 2.0 + 0.2}]
set bank_columns 9
set bank_rows 4
set bank_x0 [expr {2.0 + $bank_half_x}]
set bank_bar_y [expr {$over_y + 2.5}]
set bank_y0 [expr {$bank_bar_y + 1.5 + $bank_half_y}]
for {set index 0} {$index < 35} {incr index} {
    set column [expr {$index % $bank_columns}]
    set row [expr {$index / $bank_columns}]
    set cx [expr {$bank_x0 + $column * $bank_pitch}]
    set cy [expr {$bank_y0 + $row * $bank_pitch}]
    mim K$index $bank_size $cx $cy
    set bank_top($column,$row) [list [expr {$cx - 0.73}] [expr {$cy - $bank_size / 2.0 + 0.2}] [expr {$cy + $bank_size / 2.0 - 0.2}]]
}

# bank plates: bottom on one metal3 sheet, top joined on metal4
set bank_x1 [expr {$bank_x0 - $bank_half_x}]
set bank_x2 [expr {$bank_x0 + ($bank_columns - 1) * $bank_pitch + $bank_half_x}]
set bank_y1 [expr {$bank_y0 - $bank_half_y}]
set bank_y2 [expr {$bank_y0 + ($bank_rows - 1) * $bank_pitch + $bank_half_y}]
rect m3 $bank_x1 $bank_y1 $bank_x2 $bank_y2
for {set column 0} {$column < $bank_columns} {incr column} {
    for {set row 1} {[info exists bank_top($column,$row)]} {incr row} {
        lassign $bank_top($column,[expr {$row - 1}]) px low0 high0
        lassign $bank_top($column,$row) px low1 high1
        vwire m4 $px $high0 $low1 1.0
    }
    lassign $bank_top($column,0) px low0 high0
    vwire m4 $px $bank_bar_y $low0 1.0
}
hwire m4 $bank_bar_y [lindex $bank_top(0,0) 0] [lindex $bank_top([expr {$bank_columns - 1}],0) 0] 1.0

# bank and its vint down to the channel, right of the array
set bank_vint_x [expr {$side_x + 4.0}]
descend VINT $bank_vint_x $bank_bar_y
set bank_x [expr {$side_x + 7.0}]
vwire m3 $bank_x $bank_y1 $track(bank) 0.5
square via2 $bank_x $track(bank) $via2

# tracks and rails, with the ports labelled at the left end
set track_end [expr {max($row_end, $bank_x + 1.0)}]
foreach net [concat $nets VSS VDD] {
    set width [expr {$net eq "VSS" || $net eq "VDD" ? 1.0 : $wire}]
    hwire m2 $track($net) 0 $track_end $width
}
set order 1
foreach net {VDD VSS VCM IN VINT INT_RST IBOTA RANGE_HI} {
    box 0um [um [expr {$track($net) - 0.1}]] 0.2um [um [expr {$track($net) + 0.1}]]
    label $net center metal2
    port make $order
    incr order
}

select top cell
gds write integrator.gds
quit -noprompt
