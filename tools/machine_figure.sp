machine figure: a ring of 31 kit inverters for 0.5 us

.lib PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt

.subckt stage in out vdd
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn out in 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
c1 out 0 5f
.ends

vdd vdd 0 1.8
x0 n0 n1 vdd stage
x1 n1 n2 vdd stage
x2 n2 n3 vdd stage
x3 n3 n4 vdd stage
x4 n4 n5 vdd stage
x5 n5 n6 vdd stage
x6 n6 n7 vdd stage
x7 n7 n8 vdd stage
x8 n8 n9 vdd stage
x9 n9 n10 vdd stage
x10 n10 n11 vdd stage
x11 n11 n12 vdd stage
x12 n12 n13 vdd stage
x13 n13 n14 vdd stage
x14 n14 n15 vdd stage
x15 n15 n16 vdd stage
x16 n16 n17 vdd stage
x17 n17 n18 vdd stage
x18 n18 n19 vdd stage
x19 n19 n20 vdd stage
x20 n20 n21 vdd stage
x21 n21 n22 vdd stage
x22 n22 n23 vdd stage
x23 n23 n24 vdd stage
x24 n24 n25 vdd stage
x25 n25 n26 vdd stage
x26 n26 n27 vdd stage
x27 n27 n28 vdd stage
x28 n28 n29 vdd stage
x29 n29 n30 vdd stage
x30 n30 n0 vdd stage

.ic v(n0)=0
.control
set num_threads=1
option method=gear
tran 0.1n 0.5u 0 0.1n
meas tran period trig v(n0) val=0.9 rise=2 targ v(n0) val=0.9 rise=3
.endc
.end
