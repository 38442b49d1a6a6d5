v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -900 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -860 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -820 0 0 {name=p3 lab=A}
C {devices/ipin.sym} -400 -780 0 0 {name=p4 lab=B}
C {devices/ipin.sym} -400 -740 0 0 {name=p5 lab=CLK}
C {devices/opin.sym} -400 -700 0 0 {name=p6 lab=PD}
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
C {devices/lab_pin.sym} 20 -870 0 1 {name=l2 lab=clkn}
C {devices/lab_pin.sym} -20 -900 0 0 {name=l3 lab=CLK}
N 20 -900 60 -900 {lab=VDD}
C {devices/lab_pin.sym} 60 -900 0 1 {name=l4 lab=VDD}
T {clock inverter, doubled to close the latch well before the chains reset} -60 -990 0 0 0.25 0.25 {}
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
C {devices/lab_pin.sym} 20 -770 0 1 {name=l5 lab=clkn}
C {devices/lab_pin.sym} 20 -710 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} -20 -740 0 0 {name=l7 lab=CLK}
N 20 -740 60 -740 {lab=VSS}
C {devices/lab_pin.sym} 60 -740 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 -900 0 0 {name=MPARA1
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
C {devices/lab_pin.sym} 520 -870 0 1 {name=l18 lab=na}
C {devices/lab_pin.sym} 480 -900 0 0 {name=l19 lab=A}
N 520 -900 560 -900 {lab=VDD}
C {devices/lab_pin.sym} 560 -900 0 1 {name=l20 lab=VDD}
T {arbiter, a and b on matching stack positions} 440 -990 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -900 0 0 {name=MPARA2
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
C {devices/lab_pin.sym} 720 -930 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 720 -870 0 1 {name=l22 lab=na}
C {devices/lab_pin.sym} 680 -900 0 0 {name=l23 lab=nb}
N 720 -900 760 -900 {lab=VDD}
C {devices/lab_pin.sym} 760 -900 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 -740 0 0 {name=MNARA1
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
C {devices/lab_pin.sym} 520 -770 0 1 {name=l25 lab=na}
C {devices/lab_pin.sym} 520 -710 0 1 {name=l26 lab=ara1}
C {devices/lab_pin.sym} 480 -740 0 0 {name=l27 lab=A}
N 520 -740 560 -740 {lab=VSS}
C {devices/lab_pin.sym} 560 -740 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 -740 0 0 {name=MNARA2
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
C {devices/lab_pin.sym} 720 -770 0 1 {name=l29 lab=ara1}
C {devices/lab_pin.sym} 720 -710 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 680 -740 0 0 {name=l31 lab=nb}
N 720 -740 760 -740 {lab=VSS}
C {devices/lab_pin.sym} 760 -740 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -900 0 0 {name=MPARB1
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
C {devices/lab_pin.sym} 1020 -930 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 1020 -870 0 1 {name=l34 lab=nb}
C {devices/lab_pin.sym} 980 -900 0 0 {name=l35 lab=B}
N 1020 -900 1060 -900 {lab=VDD}
C {devices/lab_pin.sym} 1060 -900 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -900 0 0 {name=MPARB2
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
C {devices/lab_pin.sym} 1220 -930 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 1220 -870 0 1 {name=l38 lab=nb}
C {devices/lab_pin.sym} 1180 -900 0 0 {name=l39 lab=na}
N 1220 -900 1260 -900 {lab=VDD}
C {devices/lab_pin.sym} 1260 -900 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -740 0 0 {name=MNARB1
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
C {devices/lab_pin.sym} 1020 -770 0 1 {name=l41 lab=nb}
C {devices/lab_pin.sym} 1020 -710 0 1 {name=l42 lab=arb1}
C {devices/lab_pin.sym} 980 -740 0 0 {name=l43 lab=B}
N 1020 -740 1060 -740 {lab=VSS}
C {devices/lab_pin.sym} 1060 -740 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -740 0 0 {name=MNARB2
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
C {devices/lab_pin.sym} 1220 -770 0 1 {name=l45 lab=arb1}
C {devices/lab_pin.sym} 1220 -710 0 1 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 1180 -740 0 0 {name=l47 lab=na}
N 1220 -740 1260 -740 {lab=VSS}
C {devices/lab_pin.sym} 1260 -740 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -900 0 0 {name=MPWA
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
C {devices/lab_pin.sym} 1520 -930 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 1520 -870 0 1 {name=l50 lab=wina}
C {devices/lab_pin.sym} 1480 -900 0 0 {name=l51 lab=na}
N 1520 -900 1560 -900 {lab=VDD}
C {devices/lab_pin.sym} 1560 -900 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -740 0 0 {name=MNWA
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
C {devices/lab_pin.sym} 1520 -770 0 1 {name=l53 lab=wina}
C {devices/lab_pin.sym} 1520 -710 0 1 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 1480 -740 0 0 {name=l55 lab=na}
N 1520 -740 1560 -740 {lab=VSS}
C {devices/lab_pin.sym} 1560 -740 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -900 0 0 {name=MPWB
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
C {devices/lab_pin.sym} 1720 -930 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1720 -870 0 1 {name=l58 lab=winb}
C {devices/lab_pin.sym} 1680 -900 0 0 {name=l59 lab=nb}
N 1720 -900 1760 -900 {lab=VDD}
C {devices/lab_pin.sym} 1760 -900 0 1 {name=l60 lab=VDD}
T {dummy load, matches wa on na} 1640 -990 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -740 0 0 {name=MNWB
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
C {devices/lab_pin.sym} 1720 -770 0 1 {name=l61 lab=winb}
C {devices/lab_pin.sym} 1720 -710 0 1 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 1680 -740 0 0 {name=l63 lab=nb}
N 1720 -740 1760 -740 {lab=VSS}
C {devices/lab_pin.sym} 1760 -740 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -900 0 0 {name=MPSET1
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
C {devices/lab_pin.sym} 2020 -930 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 2020 -870 0 1 {name=l66 lab=setn}
C {devices/lab_pin.sym} 1980 -900 0 0 {name=l67 lab=wina}
N 2020 -900 2060 -900 {lab=VDD}
C {devices/lab_pin.sym} 2060 -900 0 1 {name=l68 lab=VDD}
T {set while clk low and a won} 1940 -990 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -900 0 0 {name=MPSET2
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
C {devices/lab_pin.sym} 2220 -930 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 2220 -870 0 1 {name=l70 lab=setn}
C {devices/lab_pin.sym} 2180 -900 0 0 {name=l71 lab=clkn}
N 2220 -900 2260 -900 {lab=VDD}
C {devices/lab_pin.sym} 2260 -900 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -740 0 0 {name=MNSET1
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
C {devices/lab_pin.sym} 2020 -770 0 1 {name=l73 lab=setn}
C {devices/lab_pin.sym} 2020 -710 0 1 {name=l74 lab=set1}
C {devices/lab_pin.sym} 1980 -740 0 0 {name=l75 lab=wina}
N 2020 -740 2060 -740 {lab=VSS}
C {devices/lab_pin.sym} 2060 -740 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -740 0 0 {name=MNSET2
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
C {devices/lab_pin.sym} 2220 -770 0 1 {name=l77 lab=set1}
C {devices/lab_pin.sym} 2220 -710 0 1 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 2180 -740 0 0 {name=l79 lab=clkn}
N 2220 -740 2260 -740 {lab=VSS}
C {devices/lab_pin.sym} 2260 -740 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -900 0 0 {name=MPCLR1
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
C {devices/lab_pin.sym} 2520 -930 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 2520 -870 0 1 {name=l82 lab=clrn}
C {devices/lab_pin.sym} 2480 -900 0 0 {name=l83 lab=clkn}
N 2520 -900 2560 -900 {lab=VDD}
C {devices/lab_pin.sym} 2560 -900 0 1 {name=l84 lab=VDD}
T {clear while clk low until chain a wins, so a win by b is driven and never held} 2440 -990 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -900 0 0 {name=MPCLR2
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
C {devices/lab_pin.sym} 2720 -930 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 2720 -870 0 1 {name=l86 lab=clrn}
C {devices/lab_pin.sym} 2680 -900 0 0 {name=l87 lab=na}
N 2720 -900 2760 -900 {lab=VDD}
C {devices/lab_pin.sym} 2760 -900 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -740 0 0 {name=MNCLR1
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
C {devices/lab_pin.sym} 2520 -770 0 1 {name=l93 lab=clrn}
C {devices/lab_pin.sym} 2520 -710 0 1 {name=l94 lab=clr1}
C {devices/lab_pin.sym} 2480 -740 0 0 {name=l95 lab=clkn}
N 2520 -740 2560 -740 {lab=VSS}
C {devices/lab_pin.sym} 2560 -740 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -740 0 0 {name=MNCLR2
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
C {devices/lab_pin.sym} 2720 -770 0 1 {name=l97 lab=clr1}
C {devices/lab_pin.sym} 2720 -710 0 1 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 2680 -740 0 0 {name=l99 lab=na}
N 2720 -740 2760 -740 {lab=VSS}
C {devices/lab_pin.sym} 2760 -740 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MPLQ1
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
C {devices/lab_pin.sym} 20 -430 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l106 lab=q}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l107 lab=setn}
N 20 -400 60 -400 {lab=VDD}
C {devices/lab_pin.sym} 60 -400 0 1 {name=l108 lab=VDD}
T {hold latch, ignores the chain reset} -60 -490 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MPLQ2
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
C {devices/lab_pin.sym} 220 -430 0 1 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l110 lab=q}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l111 lab=qb}
N 220 -400 260 -400 {lab=VDD}
C {devices/lab_pin.sym} 260 -400 0 1 {name=l112 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -240 0 0 {name=MNLQ1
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
C {devices/lab_pin.sym} 20 -270 0 1 {name=l113 lab=q}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l114 lab=lq1}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l115 lab=setn}
N 20 -240 60 -240 {lab=VSS}
C {devices/lab_pin.sym} 60 -240 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -240 0 0 {name=MNLQ2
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
C {devices/lab_pin.sym} 220 -270 0 1 {name=l117 lab=lq1}
C {devices/lab_pin.sym} 220 -210 0 1 {name=l118 lab=VSS}
C {devices/lab_pin.sym} 180 -240 0 0 {name=l119 lab=qb}
N 220 -240 260 -240 {lab=VSS}
C {devices/lab_pin.sym} 260 -240 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 -400 0 0 {name=MPLQB1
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
C {devices/lab_pin.sym} 520 -430 0 1 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 520 -370 0 1 {name=l122 lab=qb}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l123 lab=clrn}
N 520 -400 560 -400 {lab=VDD}
C {devices/lab_pin.sym} 560 -400 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 -400 0 0 {name=MPLQB2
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
C {devices/lab_pin.sym} 720 -430 0 1 {name=l125 lab=VDD}
C {devices/lab_pin.sym} 720 -370 0 1 {name=l126 lab=qb}
C {devices/lab_pin.sym} 680 -400 0 0 {name=l127 lab=q}
N 720 -400 760 -400 {lab=VDD}
C {devices/lab_pin.sym} 760 -400 0 1 {name=l128 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 -240 0 0 {name=MNLQB1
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
C {devices/lab_pin.sym} 520 -270 0 1 {name=l129 lab=qb}
C {devices/lab_pin.sym} 520 -210 0 1 {name=l130 lab=lqb1}
C {devices/lab_pin.sym} 480 -240 0 0 {name=l131 lab=clrn}
N 520 -240 560 -240 {lab=VSS}
C {devices/lab_pin.sym} 560 -240 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 -240 0 0 {name=MNLQB2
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
C {devices/lab_pin.sym} 720 -270 0 1 {name=l133 lab=lqb1}
C {devices/lab_pin.sym} 720 -210 0 1 {name=l134 lab=VSS}
C {devices/lab_pin.sym} 680 -240 0 0 {name=l135 lab=q}
N 720 -240 760 -240 {lab=VSS}
C {devices/lab_pin.sym} 760 -240 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=MPOUT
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
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l137 lab=VDD}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l138 lab=PD}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l139 lab=qb}
N 1020 -400 1060 -400 {lab=VDD}
C {devices/lab_pin.sym} 1060 -400 0 1 {name=l140 lab=VDD}
T {pd driver} 940 -490 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -240 0 0 {name=MNOUT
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
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l141 lab=PD}
C {devices/lab_pin.sym} 1020 -210 0 1 {name=l142 lab=VSS}
C {devices/lab_pin.sym} 980 -240 0 0 {name=l143 lab=qb}
N 1020 -240 1060 -240 {lab=VSS}
C {devices/lab_pin.sym} 1060 -240 0 1 {name=l144 lab=VSS}
