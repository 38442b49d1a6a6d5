v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=IDAC}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=VCASP}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=OUT}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=DUMP}
C {devices/ipin.sym} -200 240 0 0 {name=p7 lab=DAC_EN}
T {cascode and steering pair} 0 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MCAS W=100 L=1 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=VCASP}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=IDAC}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=STEER}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {five 20 um fingers at the reference cascode's current density, so that 10 uA in the 8 uA range lifts IDAC by only 0.09 V} 80 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 200 0 0 {name=MSWOUT W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -220 200 0 0 {name=l5 lab=GOUT}
C {devices/lab_pin.sym} -180 170 0 1 {name=l6 lab=STEER}
C {devices/lab_pin.sym} -180 230 0 1 {name=l7 lab=OUT}
C {devices/lab_pin.sym} -180 200 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 200 0 0 {name=MSWDUMP W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 200 0 0 {name=l9 lab=GDUMP}
C {devices/lab_pin.sym} 220 170 0 1 {name=l10 lab=STEER}
C {devices/lab_pin.sym} 220 230 0 1 {name=l11 lab=DUMP}
C {devices/lab_pin.sym} 220 200 0 1 {name=l12 lab=VDD}
T {lvt so the steered source sits near 0.8 V at ss and 1.6 V with 10 uA, no wider than that for low injection} 280 160 0 0 0.25 0.25 {}
T {input buffer} 800 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MINP1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 0 0 0 {name=l13 lab=DAC_EN}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 820 30 0 1 {name=l15 lab=ENB}
C {devices/lab_pin.sym} 820 0 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MINN1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 100 0 0 {name=l17 lab=DAC_EN}
C {devices/lab_pin.sym} 820 70 0 1 {name=l18 lab=ENB}
C {devices/lab_pin.sym} 820 130 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 820 100 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=MINP2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l21 lab=ENB}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l23 lab=EN}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 100 0 0 {name=MINN2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l25 lab=ENB}
C {devices/lab_pin.sym} 1120 70 0 1 {name=l26 lab=EN}
C {devices/lab_pin.sym} 1120 130 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1120 100 0 1 {name=l28 lab=VSS}
T {cross-coupled nor pair} 800 300 0 0 0.25 0.25 {}
T {a gate rises only after the other has fallen, so both switches conduct} 880 340 0 0 0.25 0.25 {}
T {through every transition and the steered node never floats} 880 370 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 450 0 0 {name=MNOR1_PA W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 450 0 0 {name=l29 lab=EN}
C {devices/lab_pin.sym} 820 420 0 1 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 820 480 0 1 {name=l31 lab=nor1_mid}
C {devices/lab_pin.sym} 820 450 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 550 0 0 {name=MNOR1_PB W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 550 0 0 {name=l33 lab=GDUMP}
C {devices/lab_pin.sym} 820 520 0 1 {name=l34 lab=nor1_mid}
C {devices/lab_pin.sym} 820 580 0 1 {name=l35 lab=GOUT}
C {devices/lab_pin.sym} 820 550 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 700 0 0 {name=MNOR1_NA W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 700 0 0 {name=l37 lab=EN}
C {devices/lab_pin.sym} 820 670 0 1 {name=l38 lab=GOUT}
C {devices/lab_pin.sym} 820 730 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 820 700 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 700 0 0 {name=MNOR1_NB W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 700 0 0 {name=l41 lab=GDUMP}
C {devices/lab_pin.sym} 1120 670 0 1 {name=l42 lab=GOUT}
C {devices/lab_pin.sym} 1120 730 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1120 700 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 450 0 0 {name=MNOR2_PA W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 450 0 0 {name=l45 lab=ENB}
C {devices/lab_pin.sym} 1520 420 0 1 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 1520 480 0 1 {name=l47 lab=nor2_mid}
C {devices/lab_pin.sym} 1520 450 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 550 0 0 {name=MNOR2_PB W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 550 0 0 {name=l49 lab=GOUT}
C {devices/lab_pin.sym} 1520 520 0 1 {name=l50 lab=nor2_mid}
C {devices/lab_pin.sym} 1520 580 0 1 {name=l51 lab=GDUMP}
C {devices/lab_pin.sym} 1520 550 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 700 0 0 {name=MNOR2_NA W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 700 0 0 {name=l53 lab=ENB}
C {devices/lab_pin.sym} 1520 670 0 1 {name=l54 lab=GDUMP}
C {devices/lab_pin.sym} 1520 730 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1520 700 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 700 0 0 {name=MNOR2_NB W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 700 0 0 {name=l57 lab=GOUT}
C {devices/lab_pin.sym} 1820 670 0 1 {name=l58 lab=GDUMP}
C {devices/lab_pin.sym} 1820 730 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1820 700 0 1 {name=l60 lab=VSS}
