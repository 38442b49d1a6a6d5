Cuspa whole channel from a supply ramp, one 200-cycle frame

.include spice/cuspa_channel.spice
.include benches/lib/photodiode.spice
.include benches/lib/controller.spice
.include benches/lib/reference.spice

* in the 8 uA range the controller's range synchronizer adds five slots to the first reset
.param range_hi=0
.csparam stop_time={492u + 5u * range_hi}
.param iph=500n
.param idark=30p
.csparam iph_value={iph}
.csparam idark_value={idark}

* supply ramp, bench levels follow it
vsupply vdd_source 0 pwl(0 0 20u {vdd})
rsupply vdd_source vdd 1
vss vss 0 0
vcm_source vcm_source 0 pwl(0 0 20u 0.6)
rcm vcm_source vcm 1k
vdump_source vdump_source 0 pwl(0 0 20u 0.6)
rdump vdump_source vdump 100
vref_source vref_source 0 pwl(0 0 20u 0.9)
rref vref_source vref 10k
xreference iref vss reference value=100n

* clock and reset
.include benches/lib/clock.spice
vrst rst_source 0 pwl(0 0 30u 0 30.002u {vdd})
rrst rst_source rst_n 1k

xchannel vdd vss vcm vdump vref iref clk in vint dac_en int_rst pd range_hi cuspa_channel
xphotodiode in vcm photodiode iph={iph} idark={idark}
vrange range_source 0 {range_hi * vdd}
rrange range_source range 1k
xcontroller vdd vss clk rst_n pd range dac_en int_rst range_hi count_valid over_range
+ count13 count12 count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0
+ controller frame_len=200

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
save time v(clk) v(vint) v(in) v(vcm) v(dac_en) v(count_valid) v(int_rst) i(vsupply)
+ v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6)
+ v(count7) v(count8) v(count9) v(count10) v(count11) v(count12) v(count13)
* Gear, because trapezoidal integration stalls on a timestep too small at the end of the supply ramp at
* ff_hot. xtrtol gives back the trtol that XSPICE lowers to 1. No bypass, because skipped device
* evaluations leak tens of picoamperes from the summing node. The largest step is 20 ns, because
* with 50 ns both chains can arrive within one step and the race is decided wrongly up to about 20 mV
* from VREF, which breaks up the packet pattern that this deck judges.
option method=gear xtrtol=7 klu
tran 10n $&stop_time 0 20n
let iph = 0 * time + iph_value
let idark = 0 * time + idark_value
wrdata loop.txt v(clk) v(vint) v(in) v(vcm) v(dac_en) v(count_valid) i(vsupply) iph idark
+ v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6)
+ v(count7) v(count8) v(count9) v(count10) v(count11) v(count12) v(count13)
meas tran int_rst_fall when v(int_rst)=0.9 fall=1
let reset_us = int_rst_fall * 1e6
print reset_us
.endc

.end
