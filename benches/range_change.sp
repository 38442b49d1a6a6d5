Cuspa range change: a frame in the 1 uA range, one in the 8 uA range, and one back in the 1 uA range

.include spice/cuspa_channel.spice
.include benches/lib/photodiode.spice
.include benches/lib/controller.spice
.include benches/lib/reference.spice

* Settled start in the 1 uA range. After the 256 reset slots of rst_n, frame 0 runs from about 257.5 us to
* 357.5 us. The range pin rises at 360 us and falls at 724 us, a few slots after each frame's count_valid, so
* each change drops the frame that has just begun and runs the reset again.
.param range_hi=0
.param idark=30p
.csparam idark_value={idark}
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
vrange range_source 0 pwl(0 0 360u 0 360.002u {vdd} 724u {vdd} 724.002u 0)
rrange range_source range 1k

* 500 nA in the 1 uA range and 4 uA in the 8 uA range, switched while the integrator is in reset
xchannel vdd vss vcm vdump vref iref clk in vint dac_en int_rst pd range_hi cuspa_channel
xphotodiode in vcm photodiode iph=0 idark={idark}
iphoto in photo pwl(0 500n 400u 500n 400.01u 4u 770u 4u 770.01u 500n)
vphoto photo vcm 0
xcontroller vdd vss clk rst_n pd range dac_en int_rst range_hi count_valid over_range
+ count13 count12 count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0
+ controller frame_len=100

* d_cosim holds INT_RST low in the operating point, which leaves C_F open and the OTA without feedback,
* so the summing node and the output start at VCM
.ic v(in)=0.6 v(vint)=0.6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
save time v(clk) v(vint) v(in) v(vcm) v(dac_en) v(count_valid) v(int_rst) v(range_hi) i(vsupply) i(vphoto)
+ i(vdump_source) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6)
+ v(count7) v(count8) v(count9) v(count10) v(count11) v(count12) v(count13)
* the step control of the loop deck
option method=gear xtrtol=7 klu
tran 10n 1090u 0 20n
let iph = i(vphoto)
let idark = 0 * time + idark_value
let idump = i(vdump_source)
wrdata range_change.txt v(clk) v(vint) v(in) v(vcm) v(dac_en) v(count_valid) i(vsupply) iph idark
+ v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6)
+ v(count7) v(count8) v(count9) v(count10) v(count11) v(count12) v(count13) v(int_rst) v(range_hi) idump
.endc

.end
