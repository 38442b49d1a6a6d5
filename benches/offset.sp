Cuspa zero-input offset of the whole channel, C_F calibrated by a known current

.include spice/cuspa_channel.spice
.include benches/lib/photodiode.spice
.include benches/lib/controller.spice
.include benches/lib/reference.spice

* settled start: supplies from the operating point, 8 reset slots
.param range_hi=0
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

* photocurrent and dark current zero; 10 nA for 50 slots calibrates C_F
xchannel vdd vss vcm vdump vref iref clk in vint dac_en int_rst pd range_hi cuspa_channel
xphotodiode in vcm photodiode iph=0 idark=0
ical in vcm pwl(0 0 15.6u 0 15.61u 10n 65.6u 10n 65.61u 0)
* The bench drives the channel's range_hi itself, so the bias starts settled in its range. The controller
* takes the same range and raises its own range_hi within the short reset.
vrange range_source 0 {range_hi * vdd}
rrange range_source range 1k
vrange_hi range_hi_source 0 {range_hi * vdd}
rrange_hi range_hi_source range_hi 1k
xcontroller vdd vss clk rst_n pd range dac_en int_rst range_hi_logic count_valid over_range
+ count13 count12 count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0
+ controller_fast frame_len=200

* d_cosim holds INT_RST low in the operating point, which leaves C_F open and the OTA without feedback,
* so the summing node and the output start at VCM
.ic v(in)=0.6 v(vint)=0.6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save time v(clk) v(vint) v(in) v(vcm) v(dac_en)
* Gear, because trapezoidal integration stalls on a timestep too small at the end of the supply ramp at
* ff_hot. xtrtol gives back the trtol that XSPICE lowers to 1. No bypass, because skipped device
* evaluations leak tens of picoamperes from the summing node.
option method=gear xtrtol=7 klu
tran 10n 392u 0 50n
wrdata offset.txt v(clk) v(vint) v(in) v(vcm) v(dac_en)
.endc

.end
