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
C {sky130_fd_pr/pfet_01v8.sym} 200 -900 0 0 {name=MBT1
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
C {devices/lab_pin.sym} 220 -930 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 220 -870 0 1 {name=l6 lab=tail}
C {devices/lab_pin.sym} 180 -900 0 0 {name=l7 lab=IBOTA}
N 220 -900 260 -900 {lab=VDD}
C {devices/lab_pin.sym} 260 -900 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -900 0 0 {name=MBT2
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
C {devices/lab_pin.sym} 420 -930 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 420 -870 0 1 {name=l10 lab=tail}
C {devices/lab_pin.sym} 380 -900 0 0 {name=l11 lab=IBOTA}
N 420 -900 460 -900 {lab=VDD}
C {devices/lab_pin.sym} 460 -900 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -900 0 0 {name=MBT3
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
C {devices/lab_pin.sym} 620 -930 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 620 -870 0 1 {name=l14 lab=tail}
C {devices/lab_pin.sym} 580 -900 0 0 {name=l15 lab=IBOTA}
N 620 -900 660 -900 {lab=VDD}
C {devices/lab_pin.sym} 660 -900 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -900 0 0 {name=MBT4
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
C {devices/lab_pin.sym} 820 -930 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 820 -870 0 1 {name=l18 lab=tail}
C {devices/lab_pin.sym} 780 -900 0 0 {name=l19 lab=IBOTA}
N 820 -900 860 -900 {lab=VDD}
C {devices/lab_pin.sym} 860 -900 0 1 {name=l20 lab=VDD}
T {tail, 4 units for 1 ua; vds 0.4 v at ss 1.6 v} 200 -840 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=MBO1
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
C {devices/lab_pin.sym} 20 -730 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 20 -670 0 1 {name=l22 lab=VINT}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l23 lab=IBOTA}
N 20 -700 60 -700 {lab=VDD}
C {devices/lab_pin.sym} 60 -700 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -700 0 0 {name=MBO2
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
C {devices/lab_pin.sym} 220 -730 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 220 -670 0 1 {name=l26 lab=VINT}
C {devices/lab_pin.sym} 180 -700 0 0 {name=l27 lab=IBOTA}
N 220 -700 260 -700 {lab=VDD}
C {devices/lab_pin.sym} 260 -700 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -700 0 0 {name=MBO3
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
C {devices/lab_pin.sym} 420 -730 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 420 -670 0 1 {name=l30 lab=VINT}
C {devices/lab_pin.sym} 380 -700 0 0 {name=l31 lab=IBOTA}
N 420 -700 460 -700 {lab=VDD}
C {devices/lab_pin.sym} 460 -700 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -700 0 0 {name=MBO4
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
C {devices/lab_pin.sym} 620 -730 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 620 -670 0 1 {name=l34 lab=VINT}
C {devices/lab_pin.sym} 580 -700 0 0 {name=l35 lab=IBOTA}
N 620 -700 660 -700 {lab=VDD}
C {devices/lab_pin.sym} 660 -700 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -700 0 0 {name=MBO5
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
C {devices/lab_pin.sym} 820 -730 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 820 -670 0 1 {name=l38 lab=VINT}
C {devices/lab_pin.sym} 780 -700 0 0 {name=l39 lab=IBOTA}
N 820 -700 860 -700 {lab=VDD}
C {devices/lab_pin.sym} 860 -700 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -700 0 0 {name=MBO6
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
C {devices/lab_pin.sym} 1020 -730 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1020 -670 0 1 {name=l42 lab=VINT}
C {devices/lab_pin.sym} 980 -700 0 0 {name=l43 lab=IBOTA}
N 1020 -700 1060 -700 {lab=VDD}
C {devices/lab_pin.sym} 1060 -700 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -700 0 0 {name=MBO7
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
C {devices/lab_pin.sym} 1220 -730 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1220 -670 0 1 {name=l46 lab=VINT}
C {devices/lab_pin.sym} 1180 -700 0 0 {name=l47 lab=IBOTA}
N 1220 -700 1260 -700 {lab=VDD}
C {devices/lab_pin.sym} 1260 -700 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -700 0 0 {name=MBO8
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
C {devices/lab_pin.sym} 1420 -730 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 1420 -670 0 1 {name=l50 lab=VINT}
C {devices/lab_pin.sym} 1380 -700 0 0 {name=l51 lab=IBOTA}
N 1420 -700 1460 -700 {lab=VDD}
C {devices/lab_pin.sym} 1460 -700 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -550 0 0 {name=MBO9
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
C {devices/lab_pin.sym} 20 -580 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 20 -520 0 1 {name=l54 lab=VINT}
C {devices/lab_pin.sym} -20 -550 0 0 {name=l55 lab=IBOTA}
N 20 -550 60 -550 {lab=VDD}
C {devices/lab_pin.sym} 60 -550 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -550 0 0 {name=MBO10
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
C {devices/lab_pin.sym} 220 -580 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 220 -520 0 1 {name=l58 lab=VINT}
C {devices/lab_pin.sym} 180 -550 0 0 {name=l59 lab=IBOTA}
N 220 -550 260 -550 {lab=VDD}
C {devices/lab_pin.sym} 260 -550 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -550 0 0 {name=MBO11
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
C {devices/lab_pin.sym} 420 -580 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 420 -520 0 1 {name=l62 lab=VINT}
C {devices/lab_pin.sym} 380 -550 0 0 {name=l63 lab=IBOTA}
N 420 -550 460 -550 {lab=VDD}
C {devices/lab_pin.sym} 460 -550 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -550 0 0 {name=MBO12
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
C {devices/lab_pin.sym} 620 -580 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 620 -520 0 1 {name=l66 lab=VINT}
C {devices/lab_pin.sym} 580 -550 0 0 {name=l67 lab=IBOTA}
N 620 -550 660 -550 {lab=VDD}
C {devices/lab_pin.sym} 660 -550 0 1 {name=l68 lab=VDD}
T {output source, 12 units for 3 ua; 0.35 v left at vint 1.25 v, ss 1.6 v} 0 -770 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MPP1
W=5
L=4
nf=1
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
C {devices/lab_pin.sym} 20 -330 0 1 {name=l69 lab=tail}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l70 lab=outa}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l71 lab=VCM}
N 20 -300 60 -300 {lab=tail}
C {devices/lab_pin.sym} 60 -300 0 1 {name=l72 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -300 0 0 {name=MPN1
W=5
L=4
nf=1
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
C {devices/lab_pin.sym} 820 -330 0 1 {name=l73 lab=tail}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l74 lab=mirror}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l75 lab=IN}
N 820 -300 860 -300 {lab=tail}
C {devices/lab_pin.sym} 860 -300 0 1 {name=l76 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -300 0 0 {name=MPP2
W=5
L=4
nf=1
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
C {devices/lab_pin.sym} 220 -330 0 1 {name=l77 lab=tail}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l78 lab=outa}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l79 lab=VCM}
N 220 -300 260 -300 {lab=tail}
C {devices/lab_pin.sym} 260 -300 0 1 {name=l80 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -300 0 0 {name=MPN2
W=5
L=4
nf=1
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
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l81 lab=tail}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l82 lab=mirror}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l83 lab=IN}
N 1020 -300 1060 -300 {lab=tail}
C {devices/lab_pin.sym} 1060 -300 0 1 {name=l84 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -300 0 0 {name=MPP3
W=5
L=4
nf=1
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
C {devices/lab_pin.sym} 420 -330 0 1 {name=l85 lab=tail}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l86 lab=outa}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l87 lab=VCM}
N 420 -300 460 -300 {lab=tail}
C {devices/lab_pin.sym} 460 -300 0 1 {name=l88 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -300 0 0 {name=MPN3
W=5
L=4
nf=1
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
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l89 lab=tail}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l90 lab=mirror}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l91 lab=IN}
N 1220 -300 1260 -300 {lab=tail}
C {devices/lab_pin.sym} 1260 -300 0 1 {name=l92 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -300 0 0 {name=MPP4
W=5
L=4
nf=1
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
C {devices/lab_pin.sym} 620 -330 0 1 {name=l93 lab=tail}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l94 lab=outa}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l95 lab=VCM}
N 620 -300 660 -300 {lab=tail}
C {devices/lab_pin.sym} 660 -300 0 1 {name=l96 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -300 0 0 {name=MPN4
W=5
L=4
nf=1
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
C {devices/lab_pin.sym} 1420 -330 0 1 {name=l97 lab=tail}
C {devices/lab_pin.sym} 1420 -270 0 1 {name=l98 lab=mirror}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l99 lab=IN}
N 1420 -300 1460 -300 {lab=tail}
C {devices/lab_pin.sym} 1460 -300 0 1 {name=l100 lab=tail}
T {lvt pair, 4 x 5/4 = 80 um2 a side for offset; weak inversion keeps vsg near 0.6 v at ss} 0 -410 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -50 0 0 {name=MLP1
W=2
L=6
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
C {devices/lab_pin.sym} 20 -80 0 1 {name=l101 lab=outa}
C {devices/lab_pin.sym} 20 -20 0 1 {name=l102 lab=VSS}
C {devices/lab_pin.sym} -20 -50 0 0 {name=l103 lab=mirror}
N 20 -50 60 -50 {lab=VSS}
C {devices/lab_pin.sym} 60 -50 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -50 0 0 {name=MLN1
W=2
L=6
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
C {devices/lab_pin.sym} 420 -80 0 1 {name=l105 lab=mirror}
C {devices/lab_pin.sym} 420 -20 0 1 {name=l106 lab=VSS}
C {devices/lab_pin.sym} 380 -50 0 0 {name=l107 lab=mirror}
N 420 -50 460 -50 {lab=VSS}
C {devices/lab_pin.sym} 460 -50 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -50 0 0 {name=MLP2
W=2
L=6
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
C {devices/lab_pin.sym} 220 -80 0 1 {name=l109 lab=outa}
C {devices/lab_pin.sym} 220 -20 0 1 {name=l110 lab=VSS}
C {devices/lab_pin.sym} 180 -50 0 0 {name=l111 lab=mirror}
N 220 -50 260 -50 {lab=VSS}
C {devices/lab_pin.sym} 260 -50 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -50 0 0 {name=MLN2
W=2
L=6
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
C {devices/lab_pin.sym} 620 -80 0 1 {name=l113 lab=mirror}
C {devices/lab_pin.sym} 620 -20 0 1 {name=l114 lab=VSS}
C {devices/lab_pin.sym} 580 -50 0 0 {name=l115 lab=mirror}
N 620 -50 660 -50 {lab=VSS}
C {devices/lab_pin.sym} 660 -50 0 1 {name=l116 lab=VSS}
T {mirror load, 2 x 2/6 a side; same unit as the output stage} 0 10 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MO1
W=2
L=6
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
C {devices/lab_pin.sym} 20 120 0 1 {name=l117 lab=VINT}
C {devices/lab_pin.sym} 20 180 0 1 {name=l118 lab=VSS}
C {devices/lab_pin.sym} -20 150 0 0 {name=l119 lab=outa}
N 20 150 60 150 {lab=VSS}
C {devices/lab_pin.sym} 60 150 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 150 0 0 {name=MO2
W=2
L=6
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
C {devices/lab_pin.sym} 220 120 0 1 {name=l121 lab=VINT}
C {devices/lab_pin.sym} 220 180 0 1 {name=l122 lab=VSS}
C {devices/lab_pin.sym} 180 150 0 0 {name=l123 lab=outa}
N 220 150 260 150 {lab=VSS}
C {devices/lab_pin.sym} 260 150 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 0 {name=MO3
W=2
L=6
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
C {devices/lab_pin.sym} 420 120 0 1 {name=l125 lab=VINT}
C {devices/lab_pin.sym} 420 180 0 1 {name=l126 lab=VSS}
C {devices/lab_pin.sym} 380 150 0 0 {name=l127 lab=outa}
N 420 150 460 150 {lab=VSS}
C {devices/lab_pin.sym} 460 150 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=MO4
W=2
L=6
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
C {devices/lab_pin.sym} 620 120 0 1 {name=l129 lab=VINT}
C {devices/lab_pin.sym} 620 180 0 1 {name=l130 lab=VSS}
C {devices/lab_pin.sym} 580 150 0 0 {name=l131 lab=outa}
N 620 150 660 150 {lab=VSS}
C {devices/lab_pin.sym} 660 150 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 0 {name=MO5
W=2
L=6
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
C {devices/lab_pin.sym} 820 120 0 1 {name=l133 lab=VINT}
C {devices/lab_pin.sym} 820 180 0 1 {name=l134 lab=VSS}
C {devices/lab_pin.sym} 780 150 0 0 {name=l135 lab=outa}
N 820 150 860 150 {lab=VSS}
C {devices/lab_pin.sym} 860 150 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 150 0 0 {name=MO6
W=2
L=6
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
C {devices/lab_pin.sym} 1020 120 0 1 {name=l137 lab=VINT}
C {devices/lab_pin.sym} 1020 180 0 1 {name=l138 lab=VSS}
C {devices/lab_pin.sym} 980 150 0 0 {name=l139 lab=outa}
N 1020 150 1060 150 {lab=VSS}
C {devices/lab_pin.sym} 1060 150 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=MO7
W=2
L=6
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
C {devices/lab_pin.sym} 1220 120 0 1 {name=l141 lab=VINT}
C {devices/lab_pin.sym} 1220 180 0 1 {name=l142 lab=VSS}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l143 lab=outa}
N 1220 150 1260 150 {lab=VSS}
C {devices/lab_pin.sym} 1260 150 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 150 0 0 {name=MO8
W=2
L=6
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
C {devices/lab_pin.sym} 1420 120 0 1 {name=l145 lab=VINT}
C {devices/lab_pin.sym} 1420 180 0 1 {name=l146 lab=VSS}
C {devices/lab_pin.sym} 1380 150 0 0 {name=l147 lab=outa}
N 1420 150 1460 150 {lab=VSS}
C {devices/lab_pin.sym} 1460 150 0 1 {name=l148 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MO9
W=2
L=6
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
C {devices/lab_pin.sym} 20 270 0 1 {name=l149 lab=VINT}
C {devices/lab_pin.sym} 20 330 0 1 {name=l150 lab=VSS}
C {devices/lab_pin.sym} -20 300 0 0 {name=l151 lab=outa}
N 20 300 60 300 {lab=VSS}
C {devices/lab_pin.sym} 60 300 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MO10
W=2
L=6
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
C {devices/lab_pin.sym} 220 270 0 1 {name=l153 lab=VINT}
C {devices/lab_pin.sym} 220 330 0 1 {name=l154 lab=VSS}
C {devices/lab_pin.sym} 180 300 0 0 {name=l155 lab=outa}
N 220 300 260 300 {lab=VSS}
C {devices/lab_pin.sym} 260 300 0 1 {name=l156 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MO11
W=2
L=6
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
C {devices/lab_pin.sym} 420 270 0 1 {name=l157 lab=VINT}
C {devices/lab_pin.sym} 420 330 0 1 {name=l158 lab=VSS}
C {devices/lab_pin.sym} 380 300 0 0 {name=l159 lab=outa}
N 420 300 460 300 {lab=VSS}
C {devices/lab_pin.sym} 460 300 0 1 {name=l160 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MO12
W=2
L=6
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
C {devices/lab_pin.sym} 620 270 0 1 {name=l161 lab=VINT}
C {devices/lab_pin.sym} 620 330 0 1 {name=l162 lab=VSS}
C {devices/lab_pin.sym} 580 300 0 0 {name=l163 lab=outa}
N 620 300 660 300 {lab=VSS}
C {devices/lab_pin.sym} 660 300 0 1 {name=l164 lab=VSS}
T {output stage, 12 load units at six times the load current, so outa sits at the load vgs} 0 360 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 550 0 0 {name=CC1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 520 0 1 {name=l165 lab=comp}
C {devices/lab_pin.sym} 0 580 0 1 {name=l166 lab=VINT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 550 0 0 {name=CC2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 150 520 0 1 {name=l167 lab=comp}
C {devices/lab_pin.sym} 150 580 0 1 {name=l168 lab=VINT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 550 0 0 {name=CC3 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 520 0 1 {name=l169 lab=comp}
C {devices/lab_pin.sym} 300 580 0 1 {name=l170 lab=VINT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 550 0 0 {name=CC4 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 520 0 1 {name=l171 lab=comp}
C {devices/lab_pin.sym} 450 580 0 1 {name=l172 lab=VINT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 550 0 0 {name=CC5 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 520 0 1 {name=l173 lab=comp}
C {devices/lab_pin.sym} 600 580 0 1 {name=l174 lab=VINT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 550 0 0 {name=CC6 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 750 520 0 1 {name=l175 lab=comp}
C {devices/lab_pin.sym} 750 580 0 1 {name=l176 lab=VINT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 550 0 0 {name=CC7 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 520 0 1 {name=l177 lab=comp}
C {devices/lab_pin.sym} 900 580 0 1 {name=l178 lab=VINT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 550 0 0 {name=CC8 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1050 520 0 1 {name=l179 lab=comp}
C {devices/lab_pin.sym} 1050 580 0 1 {name=l180 lab=VINT}
T {c_c, 8 x 20/20 (6.5 pf) sized for the reset case; bottom plate on vint} 0 610 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=CF1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 1 {name=l181 lab=IN}
C {devices/lab_pin.sym} 0 830 0 1 {name=l182 lab=VINT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 800 0 0 {name=CF2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 150 770 0 1 {name=l183 lab=IN}
C {devices/lab_pin.sym} 150 830 0 1 {name=l184 lab=VINT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 800 0 0 {name=CF3 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 770 0 1 {name=l185 lab=IN}
C {devices/lab_pin.sym} 300 830 0 1 {name=l186 lab=VINT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 800 0 0 {name=CF4 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 770 0 1 {name=l187 lab=IN}
C {devices/lab_pin.sym} 450 830 0 1 {name=l188 lab=VINT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 800 0 0 {name=CF5 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 770 0 1 {name=l189 lab=IN}
C {devices/lab_pin.sym} 600 830 0 1 {name=l190 lab=VINT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 800 0 0 {name=CF6 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 750 770 0 1 {name=l191 lab=IN}
C {devices/lab_pin.sym} 750 830 0 1 {name=l192 lab=VINT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 800 0 0 {name=CF7 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 770 0 1 {name=l193 lab=IN}
C {devices/lab_pin.sym} 900 830 0 1 {name=l194 lab=VINT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 800 0 0 {name=CF8 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1050 770 0 1 {name=l195 lab=IN}
C {devices/lab_pin.sym} 1050 830 0 1 {name=l196 lab=VINT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 800 0 0 {name=CF9 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 770 0 1 {name=l197 lab=IN}
C {devices/lab_pin.sym} 1200 830 0 1 {name=l198 lab=VINT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 800 0 0 {name=CF10 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1350 770 0 1 {name=l199 lab=IN}
C {devices/lab_pin.sym} 1350 830 0 1 {name=l200 lab=VINT}
T {c_f, 10 x 20/20 (8.1 pf); bottom plate parasitic on the driven output} 0 860 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1050 0 0 {name=MRO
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
C {devices/lab_pin.sym} 20 1020 0 1 {name=l201 lab=VINT}
C {devices/lab_pin.sym} 20 1080 0 1 {name=l202 lab=mid}
C {devices/lab_pin.sym} -20 1050 0 0 {name=l203 lab=rst_on}
N 20 1050 60 1050 {lab=VSS}
C {devices/lab_pin.sym} 60 1050 0 1 {name=l204 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 1050 0 0 {name=MRI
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
C {devices/lab_pin.sym} 220 1020 0 1 {name=l205 lab=mid}
C {devices/lab_pin.sym} 220 1080 0 1 {name=l206 lab=IN}
C {devices/lab_pin.sym} 180 1050 0 0 {name=l207 lab=rst_on}
N 220 1050 260 1050 {lab=VSS}
C {devices/lab_pin.sym} 260 1050 0 1 {name=l208 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 1050 0 0 {name=MRM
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
C {devices/lab_pin.sym} 420 1020 0 1 {name=l209 lab=mid}
C {devices/lab_pin.sym} 420 1080 0 1 {name=l210 lab=VCM}
C {devices/lab_pin.sym} 380 1050 0 0 {name=l211 lab=rst_off}
N 420 1050 460 1050 {lab=VSS}
C {devices/lab_pin.sym} 460 1050 0 1 {name=l212 lab=VSS}
T {t-switch 2/0.5, about 2.5k a side when closed at ss; mid is held at vcm while open so mri sees no voltage} 0 1110 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1050 0 0 {name=MDP1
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
C {devices/lab_pin.sym} 620 1020 0 1 {name=l213 lab=VDD}
C {devices/lab_pin.sym} 620 1080 0 1 {name=l214 lab=rst_off}
C {devices/lab_pin.sym} 580 1050 0 0 {name=l215 lab=INT_RST}
N 620 1050 660 1050 {lab=VDD}
C {devices/lab_pin.sym} 660 1050 0 1 {name=l216 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1150 0 0 {name=MDN1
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
C {devices/lab_pin.sym} 620 1120 0 1 {name=l217 lab=rst_off}
C {devices/lab_pin.sym} 620 1180 0 1 {name=l218 lab=VSS}
C {devices/lab_pin.sym} 580 1150 0 0 {name=l219 lab=INT_RST}
N 620 1150 660 1150 {lab=VSS}
C {devices/lab_pin.sym} 660 1150 0 1 {name=l220 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 1050 0 0 {name=MDP2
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
C {devices/lab_pin.sym} 820 1020 0 1 {name=l221 lab=VDD}
C {devices/lab_pin.sym} 820 1080 0 1 {name=l222 lab=rst_on}
C {devices/lab_pin.sym} 780 1050 0 0 {name=l223 lab=rst_off}
N 820 1050 860 1050 {lab=VDD}
C {devices/lab_pin.sym} 860 1050 0 1 {name=l224 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 1150 0 0 {name=MDN2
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
C {devices/lab_pin.sym} 820 1120 0 1 {name=l225 lab=rst_on}
C {devices/lab_pin.sym} 820 1180 0 1 {name=l226 lab=VSS}
C {devices/lab_pin.sym} 780 1150 0 0 {name=l227 lab=rst_off}
N 820 1150 860 1150 {lab=VSS}
C {devices/lab_pin.sym} 860 1150 0 1 {name=l228 lab=VSS}
T {switch drivers, minimum size} 600 1210 0 0 0.3 0.3 {}
C {devices/capa.sym} 1200 1050 0 0 {name=CWV m=1 value=150f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1200 1020 0 1 {name=l229 lab=VINT}
C {devices/lab_pin.sym} 1200 1080 0 1 {name=l230 lab=VSS}
C {devices/capa.sym} 1400 1050 0 0 {name=CWI m=1 value=20f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1400 1020 0 1 {name=l231 lab=IN}
C {devices/lab_pin.sym} 1400 1080 0 1 {name=l232 lab=VSS}
T {wire estimates: vint route to chain a with the met3 plates, in route to the pin} 1200 1110 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 550 0 0 {name=RZ1 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 520 0 1 {name=l233 lab=comp}
C {devices/lab_pin.sym} 1800 580 0 1 {name=l234 lab=rz1}
C {devices/lab_pin.sym} 1780 550 0 0 {name=l235 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1900 550 0 0 {name=RZ2 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 520 0 1 {name=l236 lab=rz1}
C {devices/lab_pin.sym} 1900 580 0 1 {name=l237 lab=rz2}
C {devices/lab_pin.sym} 1880 550 0 0 {name=l238 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 550 0 0 {name=RZ3 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 520 0 1 {name=l239 lab=rz2}
C {devices/lab_pin.sym} 2000 580 0 1 {name=l240 lab=outa}
C {devices/lab_pin.sym} 1980 550 0 0 {name=l241 lab=VSS}
T {r_z, 3 x 20 um high-po (63k); lhp zero near the output pole in reset} 1800 610 0 0 0.3 0.3 {}
