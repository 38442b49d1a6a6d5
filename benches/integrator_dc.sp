integrator ota dc gain, input offset, supply current and output swing

.param range_hi=0

* supplies and bench-set levels through a real source impedance
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm_source 0 0.6
rcm vcm_source vcm 1k
vrst rst_source 0 0
rrst rst_source rst 1k
vrange range_source 0 {range_hi*vdd}
rrange range_source range_hi 1k

* C_F is open at dc, so the cell is an open-loop ota from in to vint here
vin in_source 0 0.6
rin in_source in 1k

* bench sink standing in for the bias cell's 250 nA ibota output
ibota ibota 0 250n

xdut vdd vss vcm in vint rst ibota range_hi integrator
cchain vint 0 50f

.options reltol=1e-6

.control
save v(vint) v(in) v(vcm) v(vdd) i(vdd)

* coarse sweep to find the active region
dc vin 0.58 0.62 10u
let supply = v(vdd)[0]
let top = supply - 0.1
meas dc in_low find v(in) when v(vint)=top fall=1
meas dc in_high find v(in) when v(vint)=0.1 fall=1

* fine sweep across it, 4000 steps
let fine_step = (in_high - in_low)/4000
dc vin $&in_low $&in_high $&fine_step

let vin_diff = v(in) - v(vcm)
let gain = -deriv(v(vint))/deriv(vin_diff)
let gain_db = db(abs(gain) + 1e-3)
let offset_mv = 1000*vin_diff
let supply_ua = -1e6*i(vdd)

meas dc ota_offset_mv find offset_mv when v(vint)=0.9
meas dc ota_supply_ua find supply_ua when v(vint)=0.9
meas dc ota_gain_db find gain_db when v(vint)=0.9

* swing: output levels where the dc gain is 20 dB below its value at 0.9 V
let gain_limit = ota_gain_db - 20
meas dc ota_swing_high_v find v(vint) when gain_db=$&gain_limit rise=1
meas dc ota_swing_low_v find v(vint) when gain_db=$&gain_limit fall=last

print ota_gain_db ota_offset_mv ota_supply_ua ota_swing_low_v ota_swing_high_v
.endc

.end
