Cuspa whole channel at one input, one settled 200-cycle frame

.include spice/cuspa_channel.spice
.include benches/lib/photodiode.spice
.include benches/lib/controller.spice
.include benches/lib/reference.spice

* settled start: supplies from the operating point, 8 reset slots
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vss vss 0 0
vcm_source vcm_source 0 0.6
rcm vcm_source vcm 1k
vdump_source vdump_source 0 0.6
rdump vdump_source vdump 100
vref_source vref_source 0 0.9
rref vref_source vref 10k
xreference iref vss reference value=100n

.include benches/lib/clock.spice
vrst rst_source 0 pwl(0 0 1u 0 1.002u {vdd})
rrst rst_source rst_n 1k

* A 2.4 pC preset right after INT_RST falls lifts VINT from VCM to VREF, so packets come
* within the frame at 20 nA too. It is part of the frame's ideal count. In the 8 uA range the
* preset is eight times larger, and the reset five slots longer while the controller's range
* synchronizer fills.
.param range_hi=0
.param late={5u * range_hi}
.param preset_current={1u + 7u * range_hi}
.csparam stop_time={212u + late}
.param iph=500n
.param idark=30p
.csparam iph_value={iph}
.csparam idark_value={idark}
xchannel vdd vss vcm vdump vref iref clk in vint dac_en int_rst pd range_hi cuspa_channel
xphotodiode in vcm photodiode iph={iph} idark={idark}
ipreset in preset pwl(0 0 {10.6u + late} 0 {10.61u + late} {preset_current} {13.0u + late} {preset_current} {13.01u + late} 0)
vpreset preset vcm 0
* The bench drives the channel's range_hi itself, so the bias starts settled in its range. The controller
* takes the same range and raises its own range_hi within the short reset.
vrange range_source 0 {range_hi * vdd}
rrange range_source range 1k
vrange_hi range_hi_source 0 {range_hi * vdd}
rrange_hi range_hi_source range_hi 1k
xcontroller vdd vss clk rst_n pd range dac_en int_rst range_hi_logic count_valid over_range
+ count13 count12 count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0
+ controller_fast frame_len=200

* d_cosim holds INT_RST low in the operating point, which leaves C_F open, the OTA without feedback and the
* reset's compensation capacitor floating. Two bench-only 1 kohm elements, on for the first 0.4 us (INT_RST
* rises at 1 ns), start the integrator at its reset operating point: one from VINT to IN closes the loop, and
* one ties the reset compensation's open end to the OTA's compensation node. With .ic on IN and VINT instead,
* that end sat at 0 V, pulled the OTA's first stage down when INT_RST closed the switch, and VINT overshot to
* 1.17 V; at ss_cold in the 8 uA range its slew back left IN 12 mV from VCM after 13 slots at 7.6 uA.
bstart vint in i={(time < 0.4u) ? v(vint, in) * 1m : 0}
bstart_comp xchannel.xintegrator.compr xchannel.xintegrator.comp
+ i={(time < 0.4u) ? v(xchannel.xintegrator.compr, xchannel.xintegrator.comp) * 1m : 0}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save time v(clk) v(vint) v(in) v(vcm) v(dac_en) v(count_valid) i(vsupply) i(vpreset)
+ v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6)
+ v(count7) v(count8) v(count9) v(count10) v(count11) v(count12) v(count13)
* Gear, because trapezoidal integration stalls on a timestep too small at the end of the supply ramp at
* ff_hot. xtrtol gives back the trtol that XSPICE lowers to 1. No bypass, because skipped device
* evaluations leak tens of picoamperes from the summing node.
option method=gear xtrtol=7 klu
tran 10n $&stop_time 0 50n
let iph = 0 * time + iph_value
let idark = 0 * time + idark_value
let ipreset = i(vpreset)
wrdata gain.txt v(clk) v(vint) v(in) v(vcm) v(dac_en) v(count_valid) i(vsupply) iph idark ipreset
+ v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6)
+ v(count7) v(count8) v(count9) v(count10) v(count11) v(count12) v(count13)
.endc

.end
