* comparator: two delay chains racing into the phase detector over eight slots

vdd vdd 0 {vdd}
vss vss 0 0

* clock, 1 mhz, first rising edge at 1 us
vclk clks 0 pulse(0 {vdd} 1u 2n 2n 498n 1u)
rclk clks clk 1k

* vint steps between slots after the falling edge, vref fixed
vvint vints 0 pwl(0 0.91
+ 1.6u 0.91 1.62u 0.89
+ 2.6u 0.89 2.62u 0.55
+ 3.6u 0.55 3.62u 1.25
+ 4.6u 1.25 4.62u 0.89
+ 5.6u 0.89 5.62u 0.91
+ 6.6u 0.91 6.62u 1.25
+ 7.6u 1.25 7.62u 0.55)
rvint vints vint 10k
vvref vrefs 0 0.9
rvref vrefs vref 10k

xa vdd vss clk vint outa delay_chain
xb vdd vss clk vref outb delay_chain
xpd vdd vss outa outb clk pd phase_det

* controller input and wire
cpd pd 0 5f

.control
save v(vdd) v(clk) v(pd) v(outa) v(outb) v(xa.tim) v(xb.tim) v(xpd.nb) v(vint) v(vref) i(vdd)
tran 0.2n 9u
let vd = v(vdd)[0]
let hi = 0.9 * vd
let lo = 0.1 * vd
let half = 0.5 * vd
compose expect values 1 0 0 1 0 1 1 0

let worst_decide = 0
let worst_reset = 0
let all_correct = 1
let all_held = 1
let held_min = vd
let k = 1
while k <= 8
  let t0 = k * 1u
  let ts = t0 - 50n
  let tf = t0 + 450n
  let tend = t0 + 1u
  let tsample = t0 + 990n
  let tclk = -1
  meas tran tclk when v(clk)=$&half rise=1 from=$&ts to=$&tf
  let tfall = -1
  meas tran tfall when v(clk)=$&half fall=1 from=$&tf to=$&tend
  let tdone = -1
  if expect[k - 1] > 0.5
    meas tran tdone when v(pd)=$&hi rise=1 from=$&t0 to=$&tend
  else
    meas tran tdone when v(xpd.nb)=$&lo fall=1 from=$&t0 to=$&tend
  end
  let pd990 = -1
  meas tran pd990 find v(pd) at=$&tsample

  if tclk < 0 | tfall < 0 | tdone < 0
    let all_correct = 0
    let decide = 1u
  else
    let decide = tdone - tclk
  end
  if decide > worst_decide
    let worst_decide = decide
  end
  if expect[k - 1] > 0.5
    if pd990 < hi
      let all_correct = 0
      let all_held = 0
    end
    if pd990 < held_min
      let held_min = pd990
    end
  else
    if pd990 > lo | pd990 < -0.5
      let all_correct = 0
    end
  end

  * reset: each timing node back high and each output low
  let treset = 0
  foreach node v(xa.tim) v(xb.tim)
    let trise = -1
    meas tran trise when $node=$&hi rise=1 from=$&tfall to=$&tend
    if trise > 0
      if trise - tfall > treset
        let treset = trise - tfall
      end
    end
  end
  foreach node v(outa) v(outb)
    let tlow = -1
    meas tran tlow when $node=$&lo fall=1 from=$&tfall to=$&tend
    if tlow > 0
      if tlow - tfall > treset
        let treset = tlow - tfall
      end
    end
  end
  if tfall < 0
    let treset = 1u
  end
  if treset > worst_reset
    let worst_reset = treset
  end
  let k = k + 1
end

meas tran iavg avg i(vdd) from=1u to=9u
meas tran vrefmax max v(vref) from=1u to=9u
meas tran vrefmin min v(vref) from=1u to=9u
let t_decide_ns = worst_decide * 1e9
let t_reset_ns = worst_reset * 1e9
let i_avg_ua = -iavg * 1e6
let kick_mv = max(vrefmax - 0.9, 0.9 - vrefmin) * 1e3
echo "t_decide_ns = $&t_decide_ns"
echo "decided_ok = $&all_correct"
echo "pd_held = $&all_held"
echo "pd_990_min_v = $&held_min"
echo "t_reset_ns = $&t_reset_ns"
echo "i_avg_ua = $&i_avg_ua"
echo "kick_mv = $&kick_mv"
.endc
.end
