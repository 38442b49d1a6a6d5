Cuspa loop at rest: zero-input current, OTA offset and gain, loop time constant and noise

.include benches/lib/photodiode.spice
.include benches/lib/reference.spice

* supplies and bench-set levels through a real source impedance
vdd vdd 0 {vdd}
vss vss 0 0
vrst rst_source 0 0
rrst rst_source int_rst 1k
ven en_source 0 0
ren en_source dac_en 1k
vdump dump_source 0 0.6
rdump dump_source dump 1k
xref iref vss reference
.param range_hi=0
vrange_hi range_hi_source 0 {range_hi * vdd}
rrange_hi range_hi_source range_hi 1k

* The loop's test signal enters at the ota reference input alone, so the photodiode anode has its
* own quiet 0.6 V source. The ota sees vcm - in, and the loop gain is in/(vcm - in).
vcm vcm_source 0 0.6 ac 1
rcm vcm_source vcm 1k
vanode anode_source 0 0.6
ranode anode_source anode 1k

* each cell's supply current on its own meter
vbias_supply vdd vdd_bias 0
vdac_supply vdd vdd_dac 0
vint_supply vdd vdd_int 0
xbias vdd_bias vss iref idac vcasp ibota in range_hi bias
xdac vdd_dac vss idac vcasp in dump dac_en idac
xint vdd_int vss vcm in vint int_rst ibota range_hi integrator
xpd in anode photodiode iph=0 idark=0
cchain vint 0 50f

* C_F gives no dc feedback, so a servo current into IN sets vint at vset in the operating point.
* It acts through a 1e9 s low-pass and is gone from the ac and noise responses above 1 mHz.
vset vset 0 0.9
rhold vint hold 1g noisy=0
chold hold 0 1
.param servo_gain={10n + 70n * range_hi}
gservo 0 in hold vset {servo_gain}
.csparam servo_gain={servo_gain}
.csparam dac_servo={1000 * servo_gain}
iinject 0 in dc 0 ac 0

* reltol stays at its default: at 1e-7 the operating point no longer converged in the 1 uA range once the
* bias cell had its range switches, and the figures read the same to four digits at 1e-5 and at the default
.options abstol=1e-16

.control
set num_threads=1
* zero-input current: what the servo must supply, with vint near vref
op
let zero_current_pa = servo_gain * (v(hold) - v(vset)) * 1e12
let ota_offset_mv = (v(in) - v(vcm)) * 1e3
let vint_rest = v(vint)
print zero_current_pa ota_offset_mv vint_rest
let bias_supply_ua = i(vbias_supply) * 1e6
let dac_supply_ua = i(vdac_supply) * 1e6
let ota_supply_ua = i(vint_supply) * 1e6
print bias_supply_ua dac_supply_ua ota_supply_ua
set supply = "$&v(vdd)"

* dc gain from two operating points either side of vref
alter vset dc = 0.85
op
set in_low = "$&v(in)"
set vint_low = "$&v(vint)"
alter vset dc = 0.95
op
let ota_gain = ($vint_low - v(vint)) / (v(in) - $in_low)
print ota_gain
alter vset dc = 0.9

* loop crossover, and its time constant
ac dec 40 1k 100meg
let loop = v(in) / (v(vcm) - v(in))
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac crossover_hz when loop_db=0 fall=1
wrdata loop_gain.txt loop_db loop_phase
let time_constant_ns = 1e9 / (2 * pi * crossover_hz)
print time_constant_ns

* ota noise at vint as the race reads it, from 1 kHz up
alter @iinject[acmag] = 1
noise v(vint) iinject dec 10 1k 100meg
let read_noise_uv = onoise_total * 1e6
print read_noise_uv

* current noise into the summing node at 100 Hz, dac steered to the dump node, then to IN
noise v(vint) iinject dec 1 100 1k
setplot previous
let current_noise_fa = inoise_spectrum[0] * 1e15
print current_noise_fa
set current_noise_fa = "$&current_noise_fa"
alter ven dc = $supply
alter gservo gain = $&dac_servo
op
noise v(vint) iinject dec 1 100 1k
setplot previous
let dac_on_fa = inoise_spectrum[0] * 1e15
* where the DAC adds less than the rest, the difference can fall below zero, and its root would be imaginary
let dac_excess = dac_on_fa^2 - $current_noise_fa^2
let dac_noise_fa = sqrt(dac_excess * (dac_excess gt 0))
print dac_noise_fa dac_on_fa
.endc

.end
