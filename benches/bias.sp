Cuspa bias network from a supply ramp and through a range change

* The pedestal is a few picoamperes, and the default gmin of 1 pS across every junction
* adds about 0.6 pA per node at 0.6 V. Lower it so that only real leakage is counted.
.option gmin=1e-15

* Trapezoidal integration at default tolerances left a false nanoampere in the idac
* cascode's well and a 0.15% settling tail; gear has none.
.option method=gear

.include benches/lib/reference.spice

.param range_hi=0
.param iref_value=100n
.param ramp=1
.param toggle=0
.param flip=0

* supplies ramp together, idac on its own source; with ramp=0 they start settled
vbias vdd_bias 0 dc {vdd} pwl(0 {(1 - ramp) * vdd} 10u {vdd})
vdac vdd_dac 0 dc {vdd} pwl(0 {(1 - ramp) * vdd} 10u {vdd})
vload vdd_load 0 dc {vdd} pwl(0 {(1 - ramp) * vdd} 10u {vdd})
xref iref 0 reference value={iref_value}

* RANGE_HI from the controller's output, which rises with its supply; with toggle=1 it
* changes to the other range at 20 us, as the controller does only in reset, and with
* flip=1 it stands in the other range
vrange range_source 0 dc {abs(range_hi - flip) * vdd} pwl(0 {(1 - ramp) * abs(range_hi - flip) * vdd}
+ 10u {abs(range_hi - flip) * vdd} 20u {abs(range_hi - flip) * vdd} 20.01u {abs(range_hi - toggle) * vdd})
rrange range_source range_hi 1k

xbias vdd_bias 0 iref idac vcasp ibota iped range_hi bias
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

* Each gate line is judged against the move that 0.1% more reference current gives it,
* which is 0.1% of the current that the line sets. The high line held at VDD in the 1 uA
* range does not move, so it gets a band of 1 mV there, and a line that does not follow the
* reference at all gets 1 nV, so that it reads far out instead of stopping the run.
let line_main = v(iref)
let line_vcasp = v(vcasp)
let line_ibota = v(ibota)
let line_iped = v(xbias.npe)
let line_high = v(xbias.hg)
set main_op = "$&line_main"
set vcasp_op = "$&line_vcasp"
set ibota_op = "$&line_ibota"
set pedestal_op = "$&line_iped"
set high_op = "$&line_high"
alterparam iref_value=100.1n
reset
op
let band_main = abs(v(iref) - $main_op)
let band_main = band_main + 1n * (band_main lt 1n)
let band_vcasp = abs(v(vcasp) - $vcasp_op)
let band_vcasp = band_vcasp + 1n * (band_vcasp lt 1n)
let band_ibota = abs(v(ibota) - $ibota_op)
let band_ibota = band_ibota + 1n * (band_ibota lt 1n)
let band_iped = abs(v(xbias.npe) - $pedestal_op)
let band_iped = band_iped + 1n * (band_iped lt 1n)
let band_high = abs(v(xbias.hg) - $high_op)
let band_high = band_high + 1m * (band_high lt 1u)
set band_main = "$&band_main"
set band_vcasp = "$&band_vcasp"
set band_ibota = "$&band_ibota"
set band_iped = "$&band_iped"
set band_high = "$&band_high"
alterparam iref_value=100n
reset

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

* every gate line at the end of the 256 reset slots, in units of its 0.1% band
meas tran main_reset_end find v(iref) at=256u
meas tran vcasp_reset_end find v(vcasp) at=256u
meas tran ibota_reset_end find v(ibota) at=256u
meas tran iped_line_reset_end find v(xbias.npe) at=256u
meas tran high_reset_end find v(xbias.hg) at=256u
let main_reset_bands = abs(main_reset_end - $main_op) / $band_main
let vcasp_reset_bands = abs(vcasp_reset_end - $vcasp_op) / $band_vcasp
let ibota_reset_bands = abs(ibota_reset_end - $ibota_op) / $band_ibota
let iped_reset_bands = abs(iped_line_reset_end - $pedestal_op) / $band_iped
let high_reset_bands = abs(high_reset_end - $high_op) / $band_high
let reset_bands = max(max(max(main_reset_bands, vcasp_reset_bands), max(ibota_reset_bands, iped_reset_bands)), high_reset_bands)
print main_reset_bands vcasp_reset_bands ibota_reset_bands iped_reset_bands high_reset_bands reset_bands

* range change: settled in this range, RANGE_HI toggled at 20 us, judged against the other
* range's operating point and bands
alterparam flip=1
reset
op
let change_idac = i(vout) + i(vdump)
set change_idac_reference = "$&change_idac"
let line_main = v(iref)
let line_vcasp = v(vcasp)
let line_ibota = v(ibota)
let line_iped = v(xbias.npe)
let line_high = v(xbias.hg)
set main_op = "$&line_main"
set vcasp_op = "$&line_vcasp"
set ibota_op = "$&line_ibota"
set pedestal_op = "$&line_iped"
set high_op = "$&line_high"
alterparam iref_value=100.1n
reset
op
let band_main = abs(v(iref) - $main_op)
let band_main = band_main + 1n * (band_main lt 1n)
let band_vcasp = abs(v(vcasp) - $vcasp_op)
let band_vcasp = band_vcasp + 1n * (band_vcasp lt 1n)
let band_ibota = abs(v(ibota) - $ibota_op)
let band_ibota = band_ibota + 1n * (band_ibota lt 1n)
let band_iped = abs(v(xbias.npe) - $pedestal_op)
let band_iped = band_iped + 1n * (band_iped lt 1n)
let band_high = abs(v(xbias.hg) - $high_op)
let band_high = band_high + 1m * (band_high lt 1u)
set band_main = "$&band_main"
set band_vcasp = "$&band_vcasp"
set band_ibota = "$&band_ibota"
set band_iped = "$&band_iped"
set band_high = "$&band_high"
alterparam iref_value=100n
alterparam flip=0
alterparam ramp=0
alterparam toggle=1
reset
tran 0.5u 320u
let idac = i(vout) + i(vdump)
let error = abs(idac / $change_idac_reference - 1)
let main_error = abs(v(iref) - $main_op) / $band_main
let vcasp_error = abs(v(vcasp) - $vcasp_op) / $band_vcasp
let ibota_error = abs(v(ibota) - $ibota_op) / $band_ibota
let iped_error = abs(v(xbias.npe) - $pedestal_op) / $band_iped
let high_error = abs(v(xbias.hg) - $high_op) / $band_high
meas tran change_idac_time when error=1e-3 cross=last
meas tran change_main_peak max main_error
meas tran change_main_end find main_error at=276u
meas tran change_vcasp_end find vcasp_error at=276u
meas tran change_ibota_end find ibota_error at=276u
meas tran change_iped_end find iped_error at=276u
meas tran change_high_end find high_error at=276u
let change_settle_us = (change_idac_time - 20u) * 1e6
let change_bands = max(max(max(change_main_end, change_vcasp_end), max(change_ibota_end, change_iped_end)), change_high_end)
print change_settle_us change_main_peak change_main_end change_vcasp_end change_ibota_end change_iped_end change_high_end change_bands

* the offset row is held at 70 C at every corner
alterparam ramp=1
alterparam toggle=0
reset
option temp=70
op
let iped_70c_pa = -i(viped) * 1e12
let iped_leak_70c_pa = -i(vleak) * 1e12
print iped_70c_pa iped_leak_70c_pa
.endc
.end
