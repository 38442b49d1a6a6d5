Cuspa bias network from a supply ramp

* The pedestal is a few picoamperes, and the default gmin of 1 pS across every junction
* adds about 0.6 pA per node at 0.6 V. Lower it so that only real leakage is counted.
.option gmin=1e-15

* Trapezoidal integration at default tolerances left a false nanoampere in the idac
* cascode's well and a 0.15% settling tail; gear has none.
.option method=gear

.include benches/lib/reference.spice

* supplies ramp together, idac on its own source
vbias vdd_bias 0 dc {vdd} pwl(0 0 10u {vdd})
vdac vdd_dac 0 dc {vdd} pwl(0 0 10u {vdd})
vload vdd_load 0 dc {vdd} pwl(0 0 10u {vdd})
xref iref 0 reference

xbias vdd_bias 0 iref idac vcasp ibota iped bias
xdac vdd_dac 0 idac vcasp out dump dac_en idac

* dac held on the dump side
ven en_source 0 0
ren en_source dac_en 1k
vout out 0 0.6
vdump dump 0 0.6

* integrator bias diode and summing node
xload ibota ibota vdd_load vdd_load sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
viped iped 0 0.6

* drain of an idle pedestal device at the summing node, for its leakage
xleak leak 0 0 0 sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
vleak leak 0 0.6

.control
set num_threads=1

* settled values
op
let idac_op = i(vout) + i(vdump)
let idac_ua = idac_op * 1e6
let ibota_na = -i(vload) * 1e9
let iped_pa = -i(viped) * 1e12
let iped_op = -i(viped)
let iped_leak_pa = -i(vleak) * 1e12
let ibias_ua = -i(vbias) * 1e6 - idac_ua
let vcasp = v(vcasp)
let iref_headroom = v(vdd_bias) - v(iref)
print idac_ua ibota_na iped_pa iped_leak_pa ibias_ua vcasp iref_headroom

set idac_reference = "$&idac_op"
set iped_reference = "$&iped_op"

* settling from the supply ramp against the operating point
tran 0.5u 600u
let idac = i(vout) + i(vdump)
let error = abs(idac / $idac_reference - 1)
meas tran settle_time when error=1e-3 cross=last
meas tran iref_low min v(iref)
meas tran iped_reset_end find i(viped) at=256u
let settle_us = settle_time * 1e6
let iped_reset_end_pa = -iped_reset_end * 1e12
let iped_reset_error_pa = abs(iped_reset_end / $iped_reference + 1) * $iped_reference * 1e12
print settle_us iref_low iped_reset_end_pa iped_reset_error_pa

* the offset row is held at 70 C at every corner
option temp=70
op
let iped_70c_pa = -i(viped) * 1e12
let iped_leak_70c_pa = -i(vleak) * 1e12
print iped_70c_pa iped_leak_70c_pa
.endc
.end
