Cuspa comparator: two delay chains racing into the phase detector, twelve slots and an offset search

vdd vdd 0 {vdd}
vss vss 0 0

* clock as the channel receives it, first rising edge at 1 us; each race runs from a falling edge
vclk clk_source 0 pulse(0 {vdd} 1u 2n 2n 498n 1u)
rclk clk_source clk 1k
cwire_clk clk vss 40f

* The integrator output is about 10 kOhm above its loop bandwidth, and C_F in series with the
* summing node puts about 5 pF on it. Each step starts 20 ns after a rising edge, where DAC_EN
* switches, and settles to well under 1 mV before the race from the next falling edge.
* The last slots hold vint far above vref, up to vdd, where chain a wins within tens of
* nanoseconds and pd must still hold through the rising edge.
vvint vint_source 0 pwl(0 1.25
+ 2.02u 1.25 2.03u 0.89
+ 3.02u 0.89 3.03u 0.91
+ 4.02u 0.91 4.03u 0.55
+ 5.02u 0.55 5.03u 1.25
+ 6.02u 1.25 6.03u 0.55
+ 7.02u 0.55 7.03u 0.91
+ 8.02u 0.91 8.03u 0.89
+ 9.02u 0.89 10.02u 0.89 10.03u 0.91
+ 11.02u 0.91 12.02u 0.91 12.03u 0.55
+ 13.02u 0.55 13.03u 1.5
+ 14.02u 1.5 14.03u {vdd}
+ 15.02u {vdd} 16.02u {vdd} 16.03u 0.55)
rvint vint_source vint 10k
cvint vint vss 5p
cwire_vint vint vss 30f

* vref as the loop bench drives it
vvref vref_source 0 0.9
rvref vref_source vref 10k

xa vdd vss clk vint arrival_a delay_chain
xb vdd vss clk vref arrival_b delay_chain
xpd vdd vss arrival_a arrival_b clk pd phase_det

* channel wires, and the controller reading pd through its one-threshold bridge
cwire_a arrival_a vss 5f
cwire_b arrival_b vss 5f
cwire_pd pd vss 10f
apd_bridge [pd] [pd_digital] pd_bridge
.model pd_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2})

.control
set num_threads=1
save v(clk) v(pd) v(arrival_a) v(arrival_b) v(xa.tim) v(xb.tim) v(xpd.nb) v(vint) i(vdd)
tran 1n 17.6u

let vd = @vdd[dc]
let hi = 0.9 * vd
let lo = 0.1 * vd
let half = 0.5 * vd
compose expect values 1 0 1 0 1 0 1 0 0 1 1 0 1 1 1 0

let worst_decide = 0
let worst_reset = 0
let all_correct = 1
let all_held = 1
let k = 1
while k le 16
  let tfrom = k * 1u + 0.4u
  let tto = k * 1u + 0.6u
  meas tran tfall when v(clk)=$&half fall=1 from=$&tfrom to=$&tto
  let tfrom = k * 1u + 0.9u
  let tto = k * 1u + 1.1u
  meas tran tclk when v(clk)=$&half rise=1 from=$&tfrom to=$&tto
  let tfrom = k * 1u + 1.4u
  let tto = k * 1u + 1.6u
  meas tran tnext when v(clk)=$&half fall=1 from=$&tfrom to=$&tto
  let tend = tnext - 1n

  * decision, read at the rising edge where the controller samples it, and held to the next race
  let decide = 1u
  let held = 0
  meas tran pd_sample find v(pd) at=$&tclk
  meas tran nb_sample find v(xpd.nb) at=$&tclk
  meas tran pd_start find v(pd) at=$&tfall
  if expect[k - 1] gt 0.5
    if pd_sample gt hi
      * a fast win by chain a can set pd before its clear has pulled it below hi
      meas tran pd_dip min v(pd) from=$&tfall to=$&tclk
      let tdone = tfall
      if pd_dip lt hi
        meas tran tdone when v(pd)=$&hi rise=last from=$&tfall to=$&tclk
      end
      let decide = tdone - tfall
      let tsettle = tdone + 2n
      meas tran pd_min min v(pd) from=$&tsettle to=$&tend
      let held = pd_min gt hi
    end
  else
    if pd_sample lt lo and nb_sample lt lo
      meas tran tdone when v(xpd.nb)=$&lo fall=1 from=$&tfall to=$&tclk
      if pd_start gt lo
        meas tran tclear when v(pd)=$&lo fall=1 from=$&tfall to=$&tclk
        if tclear gt tdone
          let tdone = tclear
        end
      end
      let decide = tdone - tfall
      let tsettle = tdone + 2n
      meas tran pd_max max v(pd) from=$&tsettle to=$&tend
      let held = pd_max lt lo
    end
  end
  if decide ge tclk - tfall
    let all_correct = 0
  end
  if held lt 0.5
    let all_held = 0
  end
  if decide gt worst_decide
    let worst_decide = decide
  end

  * reset from the rising edge: both timing nodes back high and both arrivals low before the next race
  let treset = 0
  meas tran tim_a_end find v(xa.tim) at=$&tend
  meas tran tim_b_end find v(xb.tim) at=$&tend
  meas tran arrival_a_end find v(arrival_a) at=$&tend
  meas tran arrival_b_end find v(arrival_b) at=$&tend
  if tim_a_end lt hi or tim_b_end lt hi or arrival_a_end gt lo or arrival_b_end gt lo
    let treset = 1u
  else
    meas tran tim_a_clk find v(xa.tim) at=$&tclk
    if tim_a_clk lt hi
      meas tran trise when v(xa.tim)=$&hi rise=1 from=$&tclk to=$&tend
      if trise - tclk gt treset
        let treset = trise - tclk
      end
    end
    meas tran tim_b_clk find v(xb.tim) at=$&tclk
    if tim_b_clk lt hi
      meas tran trise when v(xb.tim)=$&hi rise=1 from=$&tclk to=$&tend
      if trise - tclk gt treset
        let treset = trise - tclk
      end
    end
    meas tran arrival_a_clk find v(arrival_a) at=$&tclk
    if arrival_a_clk gt lo
      meas tran tlow when v(arrival_a)=$&lo fall=1 from=$&tclk to=$&tend
      if tlow - tclk gt treset
        let treset = tlow - tclk
      end
    end
    meas tran arrival_b_clk find v(arrival_b) at=$&tclk
    if arrival_b_clk gt lo
      meas tran tlow when v(arrival_b)=$&lo fall=1 from=$&tclk to=$&tend
      if tlow - tclk gt treset
        let treset = tlow - tclk
      end
    end
  end
  if treset gt worst_reset
    let worst_reset = treset
  end
  let k = k + 1
end

meas tran iavg avg i(vdd) from=1u to=13u
let t_decide_ns = worst_decide * 1e9
let t_reset_ns = worst_reset * 1e9
let i_avg_ua = -iavg * 1e6
let decided_ok = all_correct
let pd_held = all_held
echo "t_decide_ns = $&t_decide_ns"
echo "decided_ok = $&decided_ok"
echo "pd_held = $&pd_held"
echo "t_reset_ns = $&t_reset_ns"
echo "i_avg_ua = $&i_avg_ua"

* Each later run holds vint constant and decides one slot from the operating point, where the clock
* is high and holds both chains in reset. The phase detector's state there is arbitrary, and the
* falling edge at 200 ns clears it.
set vd = "$&vd"
set hi = "$&hi"
set lo = "$&lo"
set half = "$&half"
alter @vclk[pulse] = [ $vd 0 0.2u 2n 2n 498n 1u ]

* decision delay against vint - vref, and the chain's kick on vint
set kick_mv = 0
foreach dv_mv 1 3 10 30 100 -1 -3 -10 -30 -100
  let vint_level = 0.9 + $dv_mv * 1e-3
  alter @vvint[pwl] = [ 0 $&vint_level 1u $&vint_level ]
  tran 1n 0.75u
  meas tran tfall when v(clk)=$half fall=1 from=0.15u to=0.3u
  meas tran tclk when v(clk)=$half rise=1 from=0.65u to=0.75u
  meas tran pd_sample find v(pd) at=$&tclk
  let tdone = tfall + 1u
  if pd_sample gt $half
    meas tran tdone when v(pd)=$hi rise=1 from=$&tfall to=$&tclk
  else
    meas tran nb_sample find v(xpd.nb) at=$&tclk
    if nb_sample lt $lo
      meas tran tdone when v(xpd.nb)=$lo fall=1 from=$&tfall to=$&tclk
    end
  end
  let decide_ns = (tdone - tfall) * 1e9
  let win = pd_sample gt $half
  echo "decide at $dv_mv mV: $&decide_ns ns, pd $&win"
  meas tran vint_max max v(vint) from=0.1u to=0.75u
  meas tran vint_min min v(vint) from=0.1u to=0.75u
  let kick = (vint_max - vint_min) * 1e3
  if kick gt $kick_mv
    set kick_mv = "$&kick"
  end
end
echo "vint_kick_mv = $kick_mv"

* offset: bisect vint - vref between a sure loss and a sure win, read at the rising edge
set low_mv = -50
set high_mv = 50
foreach step 1 2 3 4 5 6 7 8 9 10 11
  let mid_mv = ($low_mv + $high_mv) / 2
  let vint_level = 0.9 + mid_mv * 1e-3
  set mid_mv = "$&mid_mv"
  alter @vvint[pwl] = [ 0 $&vint_level 1u $&vint_level ]
  tran 1n 0.75u
  meas tran tclk when v(clk)=$half rise=1 from=0.65u to=0.75u
  meas tran pd_sample find v(pd) at=$&tclk
  if pd_sample gt $half
    set high_mv = $mid_mv
  else
    set low_mv = $mid_mv
  end
end
let offset_mv = ($low_mv + $high_mv) / 2
echo "offset_mv = $&offset_mv"
.endc

.end
