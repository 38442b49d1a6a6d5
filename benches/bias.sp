Cuspa bias network from a supply ramp

* supplies ramp together, idac on its own source
vbias vdd_bias 0 pwl(0 0 10u {vdd})
vdac vdd_dac 0 pwl(0 0 10u {vdd})
vload vdd_load 0 pwl(0 0 10u {vdd})
iref iref 0 100n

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
xleak leak 0 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
vleak leak 0 0.6

.control
tran 0.5u 600u
let idac = i(vout) + i(vdump)
meas tran idac_end avg idac from=560u to=600u
meas tran ibota_end avg i(vload) from=560u to=600u
meas tran iped_end avg i(viped) from=560u to=600u
meas tran ileak_end avg i(vleak) from=560u to=600u
meas tran isupply_end avg i(vbias) from=560u to=600u
meas tran vcasp_end avg v(vcasp) from=560u to=600u
meas tran viref_end avg v(iref) from=560u to=600u
meas tran vsupply_end avg v(vdd_bias) from=560u to=600u
let error = abs(idac / idac_end - 1)
meas tran settle_time when error=1e-3 cross=last
let idac_ua = idac_end * 1e6
let ibota_na = -ibota_end * 1e9
let iped_ramp_pa = -iped_end * 1e12
let iped_leak_pa = -ileak_end * 1e12
let ibias_ua = -isupply_end * 1e6 - idac_ua
let vcasp = vcasp_end
let iref_headroom = vsupply_end - viref_end
let settle_us = settle_time * 1e6
print idac_ua ibota_na iped_ramp_pa iped_leak_pa ibias_ua vcasp iref_headroom settle_us

* the pedestal stack charges its inner nodes with picoamperes, so its settled value comes from the operating point
op
let iped_pa = -i(viped) * 1e12
print iped_pa
.endc
.end
