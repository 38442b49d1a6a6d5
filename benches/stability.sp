integrator loop stability with the photodiode and the chain-a load

.include benches/lib/photodiode.spice

.param range_hi=0

* supplies and bench-set levels through a real source impedance
vdd vdd 0 {vdd}
vss vss 0 0
vrst rst_source 0 0
rrst rst_source rst 1k
vrange range_source 0 {range_hi*vdd}
rrange range_source range_hi 1k

* The test signal enters at the ota reference input alone, so the photodiode anode has
* its own quiet 0.6 V source. The ota sees vcm - in, and the loop gain is in/(vcm - in).
vcm vcm_source 0 0.6 ac 1
rcm vcm_source vcm 1k
vanode anode_source 0 0.6
ranode anode_source anode 1k

* bench sink standing in for the bias cell's 250 nA ibota output
ibota ibota 0 250n

xdut vdd vss vcm in vint rst ibota range_hi integrator
xpd in anode photodiode
cchain vint 0 50f

* C_F gives no dc feedback, so a photocurrent servo sets vint at vset in the operating
* point. It acts through a 1e9 s low-pass, so it is gone from the ac response above 0.1 mHz.
* Its gain follows the full scale of the range.
vset vset 0 0.9
rhold vint hold 1g
chold hold 0 1
gservo 0 in hold vset {1n*(1 + 7*range_hi)}

.control
save v(in) v(vcm) v(vdd)

* vint at 0.55 v
alter vset dc = 0.55
ac dec 40 1 100meg
let loop = v(in)/(v(vcm) - v(in))
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac crossover_hz when loop_db=0 fall=1
meas ac crossover_phase find loop_phase when loop_db=0 fall=1
let pm_vint_0p55 = 180 + crossover_phase
let fc_khz_vint_0p55 = crossover_hz/1000
print pm_vint_0p55 fc_khz_vint_0p55
set plot_vint_0p55 = $curplot

* vint at 0.9 v
alter vset dc = 0.9
ac dec 40 1 100meg
let loop = v(in)/(v(vcm) - v(in))
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac crossover_hz when loop_db=0 fall=1
meas ac crossover_phase find loop_phase when loop_db=0 fall=1
let pm_vint_0p9 = 180 + crossover_phase
let fc_khz_vint_0p9 = crossover_hz/1000
print pm_vint_0p9 fc_khz_vint_0p9
set plot_vint_0p9 = $curplot

* vint at 1.25 v
alter vset dc = 1.25
ac dec 40 1 100meg
let loop = v(in)/(v(vcm) - v(in))
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac crossover_hz when loop_db=0 fall=1
meas ac crossover_phase find loop_phase when loop_db=0 fall=1
let pm_vint_1p25 = 180 + crossover_phase
let fc_khz_vint_1p25 = crossover_hz/1000
print pm_vint_1p25 fc_khz_vint_1p25
set plot_vint_1p25 = $curplot

* reset asserted, t-switch closed
op
let supply = v(vdd)
alter vrst dc = $&supply
alter vset dc = 0.6
ac dec 40 1 100meg
let loop = v(in)/(v(vcm) - v(in))
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac crossover_hz when loop_db=0 fall=1
meas ac crossover_phase find loop_phase when loop_db=0 fall=1
let pm_reset = 180 + crossover_phase
let fc_khz_reset = crossover_hz/1000
print pm_reset fc_khz_reset
set plot_reset = $curplot

* worst case
let pm_vint_0p55 = {$plot_vint_0p55}.pm_vint_0p55
let pm_vint_0p9 = {$plot_vint_0p9}.pm_vint_0p9
let pm_vint_1p25 = {$plot_vint_1p25}.pm_vint_1p25
let phase_margin_deg = pm_reset
if pm_vint_0p55 < phase_margin_deg
  let phase_margin_deg = pm_vint_0p55
end
if pm_vint_0p9 < phase_margin_deg
  let phase_margin_deg = pm_vint_0p9
end
if pm_vint_1p25 < phase_margin_deg
  let phase_margin_deg = pm_vint_1p25
end
print phase_margin_deg

* slowest normal-mode crossover
let fc_khz_vint_0p55 = {$plot_vint_0p55}.fc_khz_vint_0p55
let fc_khz_vint_0p9 = {$plot_vint_0p9}.fc_khz_vint_0p9
let fc_khz_vint_1p25 = {$plot_vint_1p25}.fc_khz_vint_1p25
let normal_crossover_khz = fc_khz_vint_0p55
if fc_khz_vint_0p9 < normal_crossover_khz
  let normal_crossover_khz = fc_khz_vint_0p9
end
if fc_khz_vint_1p25 < normal_crossover_khz
  let normal_crossover_khz = fc_khz_vint_1p25
end
print normal_crossover_khz
.endc

.end
