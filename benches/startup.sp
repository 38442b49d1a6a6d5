Cuspa bias cell start-up from a supply ramp

.option gmin=1e-15

* Trapezoidal integration at default tolerances left a false nanoampere in the idac
* cascode's well and a 0.15% settling tail; gear has none.
.option method=gear

.include benches/lib/reference.spice

vbias vdd_bias 0 dc {vdd} pwl(0 0 10u {vdd})
vload vdd_load 0 dc {vdd} pwl(0 0 10u {vdd})
xref iref 0 reference

xbias vdd_bias 0 iref idac vcasp ibota iped bias

* the idac's cascode and its dump switch, held on
xcas steer vcasp idac vdd_load sky130_fd_pr__pfet_01v8 W=25 L=1 nf=25 ad=3.77 as=3.77 pd=33.54 ps=33.54 nrd=0.0116 nrs=0.0116
xswitch dump 0 steer vdd_load sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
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
