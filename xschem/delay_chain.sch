v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -900 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -860 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -820 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} -400 -780 0 0 {name=p4 lab=VCTRL}
C {devices/opin.sym} -400 -740 0 0 {name=p5 lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} 0 -900 0 0 {name=MPCK1
W=1.68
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
C {devices/lab_pin.sym} 20 -930 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 -870 0 1 {name=l2 lab=clkb}
C {devices/lab_pin.sym} -20 -900 0 0 {name=l3 lab=CLK}
N 20 -900 60 -900 {lab=VDD}
C {devices/lab_pin.sym} 60 -900 0 1 {name=l4 lab=VDD}
T {clock buffer, first stage doubled to drive the race and reset switches} -60 -990 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -740 0 0 {name=MNCK1
W=0.84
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
C {devices/lab_pin.sym} 20 -770 0 1 {name=l5 lab=clkb}
C {devices/lab_pin.sym} 20 -710 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} -20 -740 0 0 {name=l7 lab=CLK}
N 20 -740 60 -740 {lab=VSS}
C {devices/lab_pin.sym} 60 -740 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -900 0 0 {name=MPCK2
W=0.84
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
C {devices/lab_pin.sym} 220 -930 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 220 -870 0 1 {name=l10 lab=clkd}
C {devices/lab_pin.sym} 180 -900 0 0 {name=l11 lab=clkb}
N 220 -900 260 -900 {lab=VDD}
C {devices/lab_pin.sym} 260 -900 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -740 0 0 {name=MNCK2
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
C {devices/lab_pin.sym} 220 -770 0 1 {name=l13 lab=clkd}
C {devices/lab_pin.sym} 220 -710 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 180 -740 0 0 {name=l15 lab=clkb}
N 220 -740 260 -740 {lab=VSS}
C {devices/lab_pin.sym} 260 -740 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 -900 0 0 {name=MPRST
W=0.84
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
C {devices/lab_pin.sym} 520 -930 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 520 -870 0 1 {name=l18 lab=tim}
C {devices/lab_pin.sym} 480 -900 0 0 {name=l19 lab=clkb}
N 520 -900 560 -900 {lab=VDD}
C {devices/lab_pin.sym} 560 -900 0 1 {name=l20 lab=VDD}
T {full-speed reset of tim, about 5 ns at ss_cold} 440 -990 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -740 0 0 {name=MNSW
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
C {devices/lab_pin.sym} 520 -770 0 1 {name=l21 lab=tim}
C {devices/lab_pin.sym} 520 -710 0 1 {name=l22 lab=stv}
C {devices/lab_pin.sym} 480 -740 0 0 {name=l23 lab=clkb}
N 520 -740 560 -740 {lab=VSS}
C {devices/lab_pin.sym} 560 -740 0 1 {name=l24 lab=VSS}
T {clocked switch above the starve device keeps its source and gate quiet} 440 -830 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -580 0 0 {name=MNSTV
W=0.42
L=10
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
C {devices/lab_pin.sym} 520 -610 0 1 {name=l25 lab=stv}
C {devices/lab_pin.sym} 520 -550 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 480 -580 0 0 {name=l27 lab=VCTRL}
N 520 -580 560 -580 {lab=VSS}
C {devices/lab_pin.sym} 560 -580 0 1 {name=l28 lab=VSS}
T {starve device 0.42/10, about 31 ff on vctrl} 440 -670 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -740 0 0 {name=CTIM model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -770 0 1 {name=l29 lab=tim}
C {devices/lab_pin.sym} 800 -710 0 1 {name=l30 lab=VSS}
T {timing capacitor 7x7, about 98 ff} 740 -830 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -900 0 0 {name=MPDET
W=0.84
L=1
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
C {devices/lab_pin.sym} 1120 -930 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 1120 -870 0 1 {name=l32 lab=det}
C {devices/lab_pin.sym} 1080 -900 0 0 {name=l33 lab=tim}
N 1120 -900 1160 -900 {lab=VDD}
C {devices/lab_pin.sym} 1160 -900 0 1 {name=l34 lab=VDD}
T {detector pull-up, long so its threshold mismatch adds little comparator offset} 1040 -990 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -740 0 0 {name=MNDET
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
C {devices/lab_pin.sym} 1120 -770 0 1 {name=l35 lab=det}
C {devices/lab_pin.sym} 1120 -710 0 1 {name=l36 lab=detn}
C {devices/lab_pin.sym} 1080 -740 0 0 {name=l37 lab=tim}
N 1120 -740 1160 -740 {lab=VSS}
C {devices/lab_pin.sym} 1160 -740 0 1 {name=l38 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -580 0 0 {name=MNDETC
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
C {devices/lab_pin.sym} 1120 -610 0 1 {name=l39 lab=detn}
C {devices/lab_pin.sym} 1120 -550 0 1 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 1080 -580 0 0 {name=l41 lab=clkd}
N 1120 -580 1160 -580 {lab=VSS}
C {devices/lab_pin.sym} 1160 -580 0 1 {name=l42 lab=VSS}
T {pull-down opens while clk is low, so the slow tim edge draws no crowbar current} 1040 -670 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -740 0 0 {name=MNREG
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
C {devices/lab_pin.sym} 1420 -770 0 1 {name=l43 lab=tim}
C {devices/lab_pin.sym} 1420 -710 0 1 {name=l44 lab=regn}
C {devices/lab_pin.sym} 1380 -740 0 0 {name=l45 lab=det}
N 1420 -740 1460 -740 {lab=VSS}
C {devices/lab_pin.sym} 1460 -740 0 1 {name=l46 lab=VSS}
T {regeneration snaps tim low once det rises} 1340 -830 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -580 0 0 {name=MNREGC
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
C {devices/lab_pin.sym} 1420 -610 0 1 {name=l47 lab=regn}
C {devices/lab_pin.sym} 1420 -550 0 1 {name=l48 lab=VSS}
C {devices/lab_pin.sym} 1380 -580 0 0 {name=l49 lab=clkb}
N 1420 -580 1460 -580 {lab=VSS}
C {devices/lab_pin.sym} 1460 -580 0 1 {name=l50 lab=VSS}
T {cut during reset so it never fights mprst} 1340 -670 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -900 0 0 {name=MPOB1
W=0.84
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
C {devices/lab_pin.sym} 1720 -930 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 1720 -870 0 1 {name=l52 lab=detb}
C {devices/lab_pin.sym} 1680 -900 0 0 {name=l53 lab=det}
N 1720 -900 1760 -900 {lab=VDD}
C {devices/lab_pin.sym} 1760 -900 0 1 {name=l54 lab=VDD}
T {output buffer} 1640 -990 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -740 0 0 {name=MNOB1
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
C {devices/lab_pin.sym} 1720 -770 0 1 {name=l55 lab=detb}
C {devices/lab_pin.sym} 1720 -710 0 1 {name=l56 lab=VSS}
C {devices/lab_pin.sym} 1680 -740 0 0 {name=l57 lab=det}
N 1720 -740 1760 -740 {lab=VSS}
C {devices/lab_pin.sym} 1760 -740 0 1 {name=l58 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -900 0 0 {name=MPOB2
W=0.84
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
C {devices/lab_pin.sym} 1920 -930 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 1920 -870 0 1 {name=l60 lab=OUT}
C {devices/lab_pin.sym} 1880 -900 0 0 {name=l61 lab=detb}
N 1920 -900 1960 -900 {lab=VDD}
C {devices/lab_pin.sym} 1960 -900 0 1 {name=l62 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -740 0 0 {name=MNOB2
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
C {devices/lab_pin.sym} 1920 -770 0 1 {name=l63 lab=OUT}
C {devices/lab_pin.sym} 1920 -710 0 1 {name=l64 lab=VSS}
C {devices/lab_pin.sym} 1880 -740 0 0 {name=l65 lab=detb}
N 1920 -740 1960 -740 {lab=VSS}
C {devices/lab_pin.sym} 1960 -740 0 1 {name=l66 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -400 0 0 {name=MNKEEP1
W=0.42
L=10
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
C {devices/lab_pin.sym} 1720 -430 0 1 {name=l73 lab=det}
C {devices/lab_pin.sym} 1720 -370 0 1 {name=l74 lab=keep1}
C {devices/lab_pin.sym} 1680 -400 0 0 {name=l75 lab=detb}
N 1720 -400 1760 -400 {lab=VSS}
C {devices/lab_pin.sym} 1760 -400 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -240 0 0 {name=MNKEEP2
W=0.42
L=10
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
C {devices/lab_pin.sym} 1720 -270 0 1 {name=l77 lab=keep1}
C {devices/lab_pin.sym} 1720 -210 0 1 {name=l78 lab=keep2}
C {devices/lab_pin.sym} 1680 -240 0 0 {name=l79 lab=detb}
N 1720 -240 1760 -240 {lab=VSS}
C {devices/lab_pin.sym} 1760 -240 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -80 0 0 {name=MNKEEP3
W=0.42
L=10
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
C {devices/lab_pin.sym} 1720 -110 0 1 {name=l81 lab=keep2}
C {devices/lab_pin.sym} 1720 -50 0 1 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 1680 -80 0 0 {name=l83 lab=detb}
N 1720 -80 1760 -80 {lab=VSS}
C {devices/lab_pin.sym} 1760 -80 0 1 {name=l84 lab=VSS}
T {weak keeper, so det is never left floating while clk is low} 1640 -490 0 0 0.25 0.25 {}
