Cuspa comparator: two delay chains racing into the phase detector, twelve slots and an offset search

vdd vdd 0 {vdd}
vss vss 0 0

* clock as the channel receives it, first rising edge at 1 us
vclk clk_source 0 pulse(0 {vdd} 1u 2n 2n 498n 1u)
rclk clk_source clk 1k
cwire_clk clk vss 40f

* The integrator output is about 10 kOhm above its loop bandwidth, and C_F in series with the
* summing node puts about 5 pF on it. Each step starts 20 ns after a falling edge and settles to
* well under 1 mV before the next race.
vvint vint_source 0 pwl(0 1.25
+ 1.52u 1.25 1.53u 0.89
+ 2.52u 0.89 2.53u 0.91
+ 3.52u 0.91 3.53u 0.55
+ 4.52u 0.55 4.53u 1.25
+ 5.52u 1.25 5.53u 0.55
+ 6.52u 0.55 6.53u 0.91
+ 7.52u 0.91 7.53u 0.89
+ 8.52u 0.89 9.52u 0.89 9.53u 0.91
+ 10.52u 0.91 11.52u 0.91 11.53u 0.55)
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
tran 1n 13u

let vd = @vdd[dc]
let hi = 0.9 * vd
let lo = 0.1 * vd
let half = 0.5 * vd
compose expect values 1 0 1 0 1 0 1 0 0 1 1 0

let worst_decide = 0
let worst_reset = 0
let all_correct = 1
let all_held = 1
let k = 1
while k le 12
  let t0 = k * 1u
  let tfrom = t0 - 50n
  let tto = t0 + 100n
  let tclk = t0
  meas tran tclk when v(clk)=$&half rise=1 from=$&tfrom to=$&tto
  let tfrom = t0 + 400n
  let tto = t0 + 600n
  let tfall = t0 + 500n
  meas tran tfall when v(clk)=$&half fall=1 from=$&tfrom to=$&tto
  let tend = t0 + 998n

  * decision, read where the controller samples it
  let decide = 1u
  let held = 0
  meas tran pd_sample find v(pd) at=$&tfall
  meas tran nb_sample find v(xpd.nb) at=$&tfall
  meas tran pd_start find v(pd) at=$&tclk
  if expect[k - 1] gt 0.5
    if pd_sample gt hi
      meas tran tdone when v(pd)=$&hi rise=1 from=$&tclk to=$&tfall
      let decide = tdone - tclk
      let tsettle = tdone + 2n
      meas tran pd_min min v(pd) from=$&tsettle to=$&tend
      let held = pd_min gt hi
    end
  else
    if pd_sample lt lo and nb_sample lt lo
      meas tran tdone when v(xpd.nb)=$&lo fall=1 from=$&tclk to=$&tfall
      if pd_start gt lo
        meas tran tclear when v(pd)=$&lo fall=1 from=$&tclk to=$&tfall
        if tclear gt tdone
          let tdone = tclear
        end
      end
      let decide = tdone - tclk
      let tsettle = tdone + 2n
      meas tran pd_max max v(pd) from=$&tsettle to=$&tend
      let held = pd_max lt lo
    end
  end
  if decide gt 0.99u
    let all_correct = 0
  end
  if held lt 0.5
    let all_held = 0
  end
  if decide gt worst_decide
    let worst_decide = decide
  end

  * reset: both timing nodes back high and both arrivals low
  let treset = 0
  meas tran tim_a_end find v(xa.tim) at=$&tend
  meas tran tim_b_end find v(xb.tim) at=$&tend
  meas tran arrival_a_end find v(arrival_a) at=$&tend
  meas tran arrival_b_end find v(arrival_b) at=$&tend
  if tim_a_end lt hi or tim_b_end lt hi or arrival_a_end gt lo or arrival_b_end gt lo
    let treset = 1u
  else
    meas tran tim_a_fall find v(xa.tim) at=$&tfall
    if tim_a_fall lt hi
      meas tran trise when v(xa.tim)=$&hi rise=1 from=$&tfall to=$&tend
      if trise - tfall gt treset
        let treset = trise - tfall
      end
    end
    meas tran tim_b_fall find v(xb.tim) at=$&tfall
    if tim_b_fall lt hi
      meas tran trise when v(xb.tim)=$&hi rise=1 from=$&tfall to=$&tend
      if trise - tfall gt treset
        let treset = trise - tfall
      end
    end
    meas tran arrival_a_fall find v(arrival_a) at=$&tfall
    if arrival_a_fall gt lo
      meas tran tlow when v(arrival_a)=$&lo fall=1 from=$&tfall to=$&tend
      if tlow - tfall gt treset
        let treset = tlow - tfall
      end
    end
    meas tran arrival_b_fall find v(arrival_b) at=$&tfall
    if arrival_b_fall gt lo
      meas tran tlow when v(arrival_b)=$&lo fall=1 from=$&tfall to=$&tend
      if tlow - tfall gt treset
        let treset = tlow - tfall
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

* Each later run holds vint constant and decides one slot from the operating point. The
* phase detector's state there is arbitrary, and the rising edge at 200 ns clears it.
set vd = "$&vd"
set hi = "$&hi"
set lo = "$&lo"
set half = "$&half"
alter @vclk[pulse] = [ 0 $vd 0.2u 2n 2n 498n 1u ]

* decision delay against vint - vref, and the chain's kick on vint
set kick_mv = 0
foreach dv_mv 1 3 10 30 100 -1 -3 -10 -30 -100
  let vint_level = 0.9 + $dv_mv * 1e-3
  alter @vvint[pwl] = [ 0 $&vint_level 1u $&vint_level ]
  tran 1n 0.75u
  meas tran tclk when v(clk)=$half rise=1 from=0.15u to=0.3u
  meas tran pd_sample find v(pd) at=0.69u
  if pd_sample gt $half
    meas tran tdone when v(pd)=$hi rise=1 from=0.2u to=0.69u
  else
    meas tran nb_sample find v(xpd.nb) at=0.69u
    let tdone = 1u
    if nb_sample lt $lo
      meas tran tdone when v(xpd.nb)=$lo fall=1 from=0.2u to=0.69u
    end
  end
  let decide_ns = (tdone - tclk) * 1e9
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

* offset: bisect vint - vref between a sure loss and a sure win
set low_mv = -50
set high_mv = 50
foreach step 1 2 3 4 5 6 7 8 9 10 11
  let mid_mv = ($low_mv + $high_mv) / 2
  let vint_level = 0.9 + mid_mv * 1e-3
  set mid_mv = "$&mid_mv"
  alter @vvint[pwl] = [ 0 $&vint_level 1u $&vint_level ]
  tran 1n 0.75u
  meas tran pd_sample find v(pd) at=0.69u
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
