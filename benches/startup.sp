Cuspa bias cell start-up from a supply ramp

.option gmin=1e-15

* Trapezoidal integration at default tolerances left a false nanoampere in the idac
* cascode's well and a 0.15% settling tail; gear has none.
.option method=gear

.include benches/lib/reference.spice

.param range_hi=0

vbias vdd_bias 0 dc {vdd} pwl(0 0 10u {vdd})
vload vdd_load 0 dc {vdd} pwl(0 0 10u {vdd})
xref iref 0 reference

* RANGE_HI from the controller's output, which rises with its supply
vrange range_source 0 dc {range_hi * vdd} pwl(0 0 10u {range_hi * vdd})
rrange range_source range_hi 1k

xbias vdd_bias 0 iref idac vcasp ibota iped range_hi bias

* the idac's cascode and its dump switch, held on
xcas steer vcasp idac vdd_load sky130_fd_pr__pfet_01v8 W=100 L=1 nf=5 ad=17.4 as=17.4 pd=121.74 ps=121.74 nrd=0.0029 nrs=0.0029
xswitch dump 0 steer vdd_load sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
vdump dump_source 0 0.6
rdump dump_source dump 1k

* integrator bias diode and summing node
xload ibota ibota vdd_load vdd_load sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
viped iped 0 0.6

.control
set num_threads=1
op
let idac_op = i(vdump)
let idac_ua = idac_op * 1e6
let iped_op = -i(viped)
print idac_ua
set idac_reference = "$&idac_op"
set iped_reference = "$&iped_op"

tran 0.5u 600u
let idac = i(vdump)
let error = abs(idac / $idac_reference - 1)
meas tran settle_time when error=1e-3 cross=last
meas tran iped_reset_end find i(viped) at=256u
let settle_us = settle_time * 1e6
let iped_reset_error_pa = abs(iped_reset_end / $iped_reference + 1) * $iped_reference * 1e12
print settle_us iped_reset_error_pa
.endc
.end
