Cuspa packet charge against supply

.include benches/lib/photodiode.spice
.include benches/lib/reference.spice

* Trapezoidal integration rang at the idac's out node, a few femtofarads behind the zero-volt
* meter, once the cells were extracted; gear does not.
.option method=gear

.param supply={vdd}
.param range_hi=0

* supplies and bench-set levels through a real source impedance
vdd vdd 0 {supply}
vss vss 0 0
vcm vcm_source 0 0.6
rcm vcm_source vcm 1k
vdump dump_source 0 0.6
rdump dump_source dump 1k
xref iref vss reference

* Reset holds the integrator at vcm through the operating point and lets go at 2 us.
* DAC_EN then gives a packet of one slot and one of two slots, with 1 ns edges. A steady
* 600 nA photocurrent lifts vint off vcm first, so the ota stays inside its swing.
* RANGE_HI from the controller's output, settled before the run
vrange range_source 0 {range_hi * supply}
rrange range_source range_hi 1k

vrst rst_source 0 pwl(0 {supply} 2u {supply} 2.001u 0)
rrst rst_source int_rst 1k
ven en_source 0 pwl(0 0 5u 0 5.001u {supply} 6u {supply} 6.001u 0 9u 0 9.001u {supply} 11u {supply} 11.001u 0)
ren en_source dac_en 1k

xbias vdd vss iref idac vcasp ibota iped range_hi bias
xdac vdd vss idac vcasp out dump dac_en idac
* ammeter between the dac and the summing node
vmeter out in 0
xint vdd vss vcm in vint int_rst ibota range_hi integrator
xpd in vcm photodiode iph={600n * (1 + 7 * range_hi)}
cchain vint 0 50f

.control
set num_threads=1
option reltol=1e-5 abstol=1e-15 chgtol=1e-17
save vmeter#branch

foreach level 1.6 1.8 2.0
  alterparam supply=$level
  reset
  tran 0.2n 14u 0 5n
  meas tran charge_single integ i(vmeter) from=4.5u to=8.5u
  meas tran charge_double integ i(vmeter) from=8.5u to=14u
end

* Twice the single packet less the double one leaves the charge of its two transitions.
let charge_1p6_pc = tran1.charge_single * 1e12
let charge_1p8_pc = tran2.charge_single * 1e12
let charge_2p0_pc = tran3.charge_single * 1e12
let transition_1p6_fc = (2 * tran1.charge_single - tran1.charge_double) / 2 * 1e15
let transition_1p8_fc = (2 * tran2.charge_single - tran2.charge_double) / 2 * 1e15
let transition_2p0_fc = (2 * tran3.charge_single - tran3.charge_double) / 2 * 1e15
* The specification's row: the change of the packet from 1.6 V to 2.0 V, as the idac's packet bench takes it
let charge_change_pct = 100 * abs(charge_2p0_pc / charge_1p6_pc - 1)
print charge_1p6_pc charge_1p8_pc charge_2p0_pc transition_1p6_fc transition_1p8_fc transition_2p0_fc charge_change_pct
.endc
.end
