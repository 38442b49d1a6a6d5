v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -900 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -860 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -820 0 0 {name=p3 lab=VCM}
C {devices/iopin.sym} -400 -780 0 0 {name=p4 lab=IN}
C {devices/opin.sym} -400 -740 0 0 {name=p5 lab=VINT}
C {devices/ipin.sym} -400 -700 0 0 {name=p6 lab=INT_RST}
C {devices/iopin.sym} -400 -660 0 0 {name=p7 lab=IBOTA}
C {devices/ipin.sym} -400 -620 0 0 {name=p8 lab=RANGE_HI}
C {sky130_fd_pr/pfet_01v8.sym} 0 -900 0 0 {name=MBD
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -930 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 -870 0 1 {name=l2 lab=IBOTA}
C {devices/lab_pin.sym} -20 -900 0 0 {name=l3 lab=IBOTA}
N 20 -900 60 -900 {lab=VDD}
C {devices/lab_pin.sym} 60 -900 0 1 {name=l4 lab=VDD}
T {ibota diode, one 2/2 unit; vsg near 1.1 v at ss leaves ibota about 0.5 v} -40 -1020 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -900 0 0 {name=MBT
W=8
L=2
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -930 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 420 -870 0 1 {name=l6 lab=tail}
C {devices/lab_pin.sym} 380 -900 0 0 {name=l7 lab=IBOTA}
N 420 -900 460 -900 {lab=VDD}
C {devices/lab_pin.sym} 460 -900 0 1 {name=l8 lab=VDD}
T {tail, 4 units of the diode for 1 ua; vds 0.4 v at ss 1.6 v} 360 -1020 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -900 0 0 {name=MBO
W=24
L=2
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -930 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 820 -870 0 1 {name=l10 lab=VINT}
C {devices/lab_pin.sym} 780 -900 0 0 {name=l11 lab=IBOTA}
N 820 -900 860 -900 {lab=VDD}
C {devices/lab_pin.sym} 860 -900 0 1 {name=l12 lab=VDD}
T {output source, 12 units for 3 ua; 0.35 v left at vint 1.25 v, ss 1.6 v} 760 -1020 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -600 0 0 {name=MPP
W=20
L=4
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l13 lab=tail}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l14 lab=outa}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l15 lab=VCM}
N 20 -600 60 -600 {lab=tail}
C {devices/lab_pin.sym} 60 -600 0 1 {name=l16 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -600 0 0 {name=MPN
W=20
L=4
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -630 0 1 {name=l17 lab=tail}
C {devices/lab_pin.sym} 420 -570 0 1 {name=l18 lab=mirror}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l19 lab=IN}
N 420 -600 460 -600 {lab=tail}
C {devices/lab_pin.sym} 460 -600 0 1 {name=l20 lab=tail}
T {lvt pair, 80 um2 a side for offset; weak inversion keeps vsg near 0.6 v at ss} -40 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MLP
W=4
L=6
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l21 lab=outa}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l23 lab=mirror}
N 20 -300 60 -300 {lab=VSS}
C {devices/lab_pin.sym} 60 -300 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=MLN
W=4
L=6
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l25 lab=mirror}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l27 lab=mirror}
N 420 -300 460 -300 {lab=VSS}
C {devices/lab_pin.sym} 460 -300 0 1 {name=l28 lab=VSS}
T {mirror load, 24 um2 a side, long for offset} -40 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -300 0 0 {name=MO
W=8
L=2
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l29 lab=VINT}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l31 lab=outa}
N 820 -300 860 -300 {lab=VSS}
C {devices/lab_pin.sym} 860 -300 0 1 {name=l32 lab=VSS}
T {output sink at the load's current density, so outa sits at the load vgs; short to keep outa fast; outa rises to carry 13.5 ua in the 8 ua range} 760 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CCN model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l33 lab=comp}
C {devices/lab_pin.sym} 0 30 0 1 {name=l34 lab=VINT}
T {normal-mode c_c, 0.66 pf: crossover near 500 khz with the photodiode at in} -40 60 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=CCR1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l35 lab=compr}
C {devices/lab_pin.sym} 300 30 0 1 {name=l36 lab=VINT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 0 0 0 {name=CCR2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 -30 0 1 {name=l37 lab=compr}
C {devices/lab_pin.sym} 450 30 0 1 {name=l38 lab=VINT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CCR3 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l39 lab=compr}
C {devices/lab_pin.sym} 600 30 0 1 {name=l40 lab=VINT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 0 0 0 {name=CCR4 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 750 -30 0 1 {name=l41 lab=compr}
C {devices/lab_pin.sym} 750 30 0 1 {name=l42 lab=VINT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=CCR5 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l43 lab=compr}
C {devices/lab_pin.sym} 900 30 0 1 {name=l44 lab=VINT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 0 0 0 {name=CCR6 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1050 -30 0 1 {name=l45 lab=compr}
C {devices/lab_pin.sym} 1050 30 0 1 {name=l46 lab=VINT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=CCR7 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l47 lab=compr}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l48 lab=VINT}
T {reset c_c, 7 x 20/20 (5.7 pf), for the feedback factor of 1 in reset; bottom plate on vint} 260 60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MCS
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l49 lab=comp}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l50 lab=compr}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l51 lab=rst_on}
N 1520 0 1560 0 {lab=VSS}
C {devices/lab_pin.sym} 1560 0 0 1 {name=l52 lab=VSS}
T {reset c_c switch, on the comp side, so while open it leaves comp a junction and no plate} 1460 60 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 250 0 0 {name=RZ1 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 220 0 1 {name=l53 lab=comp}
C {devices/lab_pin.sym} 0 280 0 1 {name=l54 lab=rz1}
C {devices/lab_pin.sym} -20 250 0 0 {name=l55 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 150 250 0 0 {name=RZ2 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 150 220 0 1 {name=l56 lab=rz1}
C {devices/lab_pin.sym} 150 280 0 1 {name=l57 lab=rz2}
C {devices/lab_pin.sym} 130 250 0 0 {name=l58 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 250 0 0 {name=RZ3 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 220 0 1 {name=l59 lab=rz2}
C {devices/lab_pin.sym} 300 280 0 1 {name=l60 lab=rz3}
C {devices/lab_pin.sym} 280 250 0 0 {name=l61 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 450 250 0 0 {name=RZ4 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 450 220 0 1 {name=l62 lab=rz3}
C {devices/lab_pin.sym} 450 280 0 1 {name=l63 lab=outa}
C {devices/lab_pin.sym} 430 250 0 0 {name=l64 lab=VSS}
T {r_z, 4 x 20 um high-po (75k), lhp zero near the output pole in both modes} -40 310 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 500 0 0 {name=CF1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 470 0 1 {name=l65 lab=IN}
C {devices/lab_pin.sym} 0 530 0 1 {name=l66 lab=VINT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 500 0 0 {name=CF2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 150 470 0 1 {name=l67 lab=IN}
C {devices/lab_pin.sym} 150 530 0 1 {name=l68 lab=VINT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 500 0 0 {name=CF3 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 470 0 1 {name=l69 lab=IN}
C {devices/lab_pin.sym} 300 530 0 1 {name=l70 lab=VINT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 500 0 0 {name=CF4 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 470 0 1 {name=l71 lab=IN}
C {devices/lab_pin.sym} 450 530 0 1 {name=l72 lab=VINT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 500 0 0 {name=CF5 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 470 0 1 {name=l73 lab=IN}
C {devices/lab_pin.sym} 600 530 0 1 {name=l74 lab=VINT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 500 0 0 {name=CF6 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 750 470 0 1 {name=l75 lab=IN}
C {devices/lab_pin.sym} 750 530 0 1 {name=l76 lab=VINT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 500 0 0 {name=CF7 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 470 0 1 {name=l77 lab=IN}
C {devices/lab_pin.sym} 900 530 0 1 {name=l78 lab=VINT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 500 0 0 {name=CF8 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1050 470 0 1 {name=l79 lab=IN}
C {devices/lab_pin.sym} 1050 530 0 1 {name=l80 lab=VINT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 500 0 0 {name=CF9 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 470 0 1 {name=l81 lab=IN}
C {devices/lab_pin.sym} 1200 530 0 1 {name=l82 lab=VINT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 500 0 0 {name=CF10 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1350 470 0 1 {name=l83 lab=IN}
C {devices/lab_pin.sym} 1350 530 0 1 {name=l84 lab=VINT}
T {c_f, 10 x 20/20 (8.1 pf); bottom plate parasitic on the driven output} -40 560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MRO
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 770 0 1 {name=l85 lab=VINT}
C {devices/lab_pin.sym} 20 830 0 1 {name=l86 lab=mid}
C {devices/lab_pin.sym} -20 800 0 0 {name=l87 lab=rst_on}
N 20 800 60 800 {lab=VSS}
C {devices/lab_pin.sym} 60 800 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=MRI
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 770 0 1 {name=l89 lab=mid}
C {devices/lab_pin.sym} 220 830 0 1 {name=l90 lab=IN}
C {devices/lab_pin.sym} 180 800 0 0 {name=l91 lab=rst_on}
N 220 800 260 800 {lab=VSS}
C {devices/lab_pin.sym} 260 800 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MRM
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 770 0 1 {name=l93 lab=mid}
C {devices/lab_pin.sym} 420 830 0 1 {name=l94 lab=VCM}
C {devices/lab_pin.sym} 380 800 0 0 {name=l95 lab=rst_off}
N 420 800 460 800 {lab=VSS}
C {devices/lab_pin.sym} 460 800 0 1 {name=l96 lab=VSS}
T {t-switch 2/0.5, about 2.5k a side when closed at ss; mid is held at vcm while open so mri sees no voltage} -40 860 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 800 0 0 {name=MDP1
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 770 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 720 830 0 1 {name=l98 lab=rst_off}
C {devices/lab_pin.sym} 680 800 0 0 {name=l99 lab=INT_RST}
N 720 800 760 800 {lab=VDD}
C {devices/lab_pin.sym} 760 800 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 900 0 0 {name=MDN1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 870 0 1 {name=l101 lab=rst_off}
C {devices/lab_pin.sym} 720 930 0 1 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 680 900 0 0 {name=l103 lab=INT_RST}
N 720 900 760 900 {lab=VSS}
C {devices/lab_pin.sym} 760 900 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 800 0 0 {name=MDP2
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 770 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 920 830 0 1 {name=l106 lab=rst_on}
C {devices/lab_pin.sym} 880 800 0 0 {name=l107 lab=rst_off}
N 920 800 960 800 {lab=VDD}
C {devices/lab_pin.sym} 960 800 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 900 0 0 {name=MDN2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 870 0 1 {name=l109 lab=rst_on}
C {devices/lab_pin.sym} 920 930 0 1 {name=l110 lab=VSS}
C {devices/lab_pin.sym} 880 900 0 0 {name=l111 lab=rst_off}
N 920 900 960 900 {lab=VSS}
C {devices/lab_pin.sym} 960 900 0 1 {name=l112 lab=VSS}
T {switch drivers, minimum size} 660 960 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 800 0 0 {name=MDP3
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 770 0 1 {name=l201 lab=VDD}
C {devices/lab_pin.sym} 1120 830 0 1 {name=l202 lab=hi_off}
C {devices/lab_pin.sym} 1080 800 0 0 {name=l203 lab=RANGE_HI}
N 1120 800 1160 800 {lab=VDD}
C {devices/lab_pin.sym} 1160 800 0 1 {name=l204 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 900 0 0 {name=MDN3
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 870 0 1 {name=l205 lab=hi_off}
C {devices/lab_pin.sym} 1120 930 0 1 {name=l206 lab=VSS}
C {devices/lab_pin.sym} 1080 900 0 0 {name=l207 lab=RANGE_HI}
N 1120 900 1160 900 {lab=VSS}
C {devices/lab_pin.sym} 1160 900 0 1 {name=l208 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 800 0 0 {name=MDP4
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 770 0 1 {name=l209 lab=VDD}
C {devices/lab_pin.sym} 1320 830 0 1 {name=l210 lab=hi_on}
C {devices/lab_pin.sym} 1280 800 0 0 {name=l211 lab=hi_off}
N 1320 800 1360 800 {lab=VDD}
C {devices/lab_pin.sym} 1360 800 0 1 {name=l212 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 900 0 0 {name=MDN4
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 870 0 1 {name=l213 lab=hi_on}
C {devices/lab_pin.sym} 1320 930 0 1 {name=l214 lab=VSS}
C {devices/lab_pin.sym} 1280 900 0 0 {name=l215 lab=hi_off}
N 1320 900 1360 900 {lab=VSS}
C {devices/lab_pin.sym} 1360 900 0 1 {name=l216 lab=VSS}
T {range_hi drivers, minimum size, as for int_rst} 1060 960 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=CK model=cap_mim_m3_1 W=28 L=28 MF=35 spiceprefix=X}
C {devices/lab_pin.sym} 0 1170 0 1 {name=l217 lab=VINT}
C {devices/lab_pin.sym} 0 1230 0 1 {name=l218 lab=bank}
T {bank, 35 x 28/28 (55.6 pf), so c_f is 63.8 pf in the 8 ua range; top plate on vint, bottom plate switched} -40 1260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MKO
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l219 lab=bank}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l220 lab=kmid}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l221 lab=hi_on}
N 20 1500 60 1500 {lab=VSS}
C {devices/lab_pin.sym} 60 1500 0 1 {name=l222 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 1500 0 0 {name=MKI
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1470 0 1 {name=l223 lab=kmid}
C {devices/lab_pin.sym} 220 1530 0 1 {name=l224 lab=IN}
C {devices/lab_pin.sym} 180 1500 0 0 {name=l225 lab=hi_on}
N 220 1500 260 1500 {lab=VSS}
C {devices/lab_pin.sym} 260 1500 0 1 {name=l226 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 1500 0 0 {name=MKM
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1470 0 1 {name=l227 lab=kmid}
C {devices/lab_pin.sym} 420 1530 0 1 {name=l228 lab=VCM}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l229 lab=hi_off}
N 420 1500 460 1500 {lab=VSS}
C {devices/lab_pin.sym} 460 1500 0 1 {name=l230 lab=VSS}
T {bank t-switch 2/0.5, as the reset one; kmid is held at vcm while open, so mki sees no voltage and adds 0.2 pa at 70 c} -40 1560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -900 0 0 {name=MBO2
W=150
L=2
nf=15
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -930 0 1 {name=l231 lab=VDD}
C {devices/lab_pin.sym} 1220 -870 0 1 {name=l232 lab=VINT}
C {devices/lab_pin.sym} 1180 -900 0 0 {name=l233 lab=gho}
N 1220 -900 1260 -900 {lab=VDD}
C {devices/lab_pin.sym} 1260 -900 0 1 {name=l234 lab=VDD}
T {added output source, 15 fingers of 10/2 for 10.2 ua; a wide finger carries less per um than the 2 um diode, and fewer fingers cost less simulation once extracted; with mbo it carries 8 ua of photocurrent at vint 1.25 v} 1160 -1020 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -900 0 0 {name=MHS
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -930 0 1 {name=l235 lab=gho}
C {devices/lab_pin.sym} 1620 -870 0 1 {name=l236 lab=IBOTA}
C {devices/lab_pin.sym} 1580 -900 0 0 {name=l237 lab=hi_on}
N 1620 -900 1660 -900 {lab=VSS}
C {devices/lab_pin.sym} 1660 -900 0 1 {name=l238 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -900 0 0 {name=MHU
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -930 0 1 {name=l239 lab=VDD}
C {devices/lab_pin.sym} 1820 -870 0 1 {name=l240 lab=gho}
C {devices/lab_pin.sym} 1780 -900 0 0 {name=l241 lab=hi_on}
N 1820 -900 1860 -900 {lab=VDD}
C {devices/lab_pin.sym} 1860 -900 0 1 {name=l242 lab=VDD}
T {gate switch of mbo2; nmos pass, since ibota sits near 0.5 v at ss 1.6 v} 1560 -1020 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 300 0 0 {name=CCH model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 270 0 1 {name=l243 lab=comph}
C {devices/lab_pin.sym} 1500 330 0 1 {name=l244 lab=VINT}
C {sky130_fd_pr/nfet_01v8.sym} 1700 300 0 0 {name=MCH
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 270 0 1 {name=l245 lab=comp}
C {devices/lab_pin.sym} 1720 330 0 1 {name=l246 lab=comph}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l247 lab=hi_on}
N 1720 300 1760 300 {lab=VSS}
C {devices/lab_pin.sym} 1760 300 0 1 {name=l248 lab=VSS}
T {8 ua range c_c, one 20/20 unit (0.82 pf), keeps the crossover near 550 khz at the higher feedback factor} 1460 360 0 0 0.3 0.3 {}
