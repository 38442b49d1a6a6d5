Cuspa idac packet charge against supply

.include benches/lib/reference.spice

.param supply={vdd}
.param range_hi=0
.option method=gear reltol=1e-5 abstol=1e-15 chgtol=1e-17

vdd vdd 0 {supply}
vss vss 0 0

* DAC units as the bias cell presents them at IDAC: 1.25 uA at 0.37 V below VDD, 0.5 GOhm and
* 0.87 pF (extracted bias cell, all three corners), falling off within the last 0.1 V. The 8 uA
* range adds 8.75 uA, which lowers the output resistance 19 times and adds 0.19 pF (schematic).
bunit vdd idac i = ({1.25u * (1 + 7 * range_hi)} + (v(vdd, idac) - 0.37) / {500meg / (1 + 18 * range_hi)})
+ * (1 - exp(-max(v(vdd, idac), 0) / 25m))
cunit idac vss {0.87p + 0.19p * range_hi}

* vcasp from the bias cell's own diode: two 0.5/20 in series on a 100 nA sink
xvc1 vc1 vcasp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
xvc2 vcasp vcasp vc1 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
xsink vcasp vss reference

* summing node: photodiode capacitance, held at 0.6 V; dump node on its own source
vout out_source 0 0.6
rout out_source out 1k
cout out vss 20p
vdump dump_source 0 0.6
rdump dump_source dump 1k

* one packet of one slot, then one of two slots, with 1 ns edges
ven en_source 0 pwl(0 0 2u 0 2.001u {supply} 3u {supply} 3.001u 0 4.5u 0 4.501u {supply} 6.5u {supply} 6.501u 0)
ren en_source dac_en 1k

xdac vdd vss idac vcasp out dump dac_en idac

.control
set num_threads=1
save vout#branch idac

foreach level 1.6 2.0
  alterparam supply=$level
  reset
  tran 0.2n 8u 0 5n
  meas tran charge_single integ i(vout) from=1.5u to=4u
  meas tran charge_double integ i(vout) from=4u to=7.5u
  meas tran vidac find v(idac) at=1.5u
end

let charge_1p6_pc = tran1.charge_single * 1e12
let charge_2p0_pc = tran2.charge_single * 1e12
let transition_1p6_fc = (2 * tran1.charge_single - tran1.charge_double) / 2 * 1e15
let transition_2p0_fc = (2 * tran2.charge_single - tran2.charge_double) / 2 * 1e15
let headroom_1p6 = 1.6 - tran1.vidac
let headroom_2p0 = 2.0 - tran2.vidac
let charge_change_pct = 100 * abs(charge_2p0_pc / charge_1p6_pc - 1)
print headroom_1p6 headroom_2p0 charge_1p6_pc charge_2p0_pc transition_1p6_fc transition_2p0_fc charge_change_pct
.endc
.end
