Cuspa packet charge: a slot of a run and a transition, bias and idac into the integrator

.include benches/lib/photodiode.spice
.include benches/lib/reference.spice

* gear, because trapezoidal integration rings on the idac's out node behind the meter. reltol is 3e-5: at
* 1e-5 the operating point at ss_cold in the 1 uA range no longer converged with the bias cell's range
* switches, and the packet reads the same to six digits at either.
.option method=gear reltol=3e-5 abstol=1e-15 chgtol=1e-17

* supplies and bench-set levels through a real source impedance
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm_source 0 0.6
rcm vcm_source vcm 1k
vdump dump_source 0 0.6
rdump dump_source dump 1k
xref iref vss reference
.param range_hi=0
vrange_hi range_hi_source 0 {range_hi * vdd}
rrange_hi range_hi_source range_hi 1k

* Reset holds the integrator at vcm through the operating point and lets go at 2 us. DAC_EN
* then gives packets of one, two and four slots with 1 ns edges. A steady 600 nA photocurrent
* (4.8 uA in the 8 uA range) keeps vint inside the ota's swing throughout.
vrst rst_source 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
rrst rst_source int_rst 1k
ven en_source 0 pwl(0 0 4u 0 4.001u {vdd} 5u {vdd} 5.001u 0
+ 8u 0 8.001u {vdd} 10u {vdd} 10.001u 0
+ 13u 0 13.001u {vdd} 17u {vdd} 17.001u 0)
ren en_source dac_en 1k

xbias vdd vss iref idac vcasp ibota in range_hi bias
xdac vdd vss idac vcasp out dump dac_en idac
* ammeter between the dac and the summing node
vmeter out in 0
xint vdd vss vcm in vint int_rst ibota range_hi integrator
xpd in vcm photodiode iph={600n + 4.2u * range_hi} idark=0
cchain vint 0 50f

.control
set num_threads=1
save vmeter#branch v(vint) v(in)
tran 0.2n 20u 0 5n
meas tran charge_one integ i(vmeter) from=3.5u to=7.5u
meas tran charge_two integ i(vmeter) from=7.5u to=12.5u
meas tran charge_four integ i(vmeter) from=12.5u to=19.5u
meas tran vint_low min v(vint) from=3u to=20u
meas tran vint_high max v(vint) from=3u to=20u
wrdata packet.txt v(in) v(vint) i(vmeter)

* a run's slots from the difference of runs, and what is left over shared by two edges
let packet_pc = (charge_four - charge_two) / 2 * 1e12
let transition_fc = (charge_one - packet_pc * 1e-12) / 2 * 1e15
let transition_two_fc = (charge_two - 2 * packet_pc * 1e-12) / 2 * 1e15
let single_pc = charge_one * 1e12
print packet_pc transition_fc transition_two_fc single_pc vint_low vint_high
.endc

.end
