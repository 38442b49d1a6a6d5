Cuspa phase detector: two arrivals 1 ns apart, A first and B first

vdd vdd 0 {vdd}
vss vss 0 0

* clock as the channel receives it, rising at 0.5 us and every 1 us after
vclk clk_source 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clk_source clk 1k
cwire_clk clk vss 40f

* Each race starts at a falling edge. The first chain arrives 300 ns later and the other 1 ns after it,
* and both reset 5 ns after the rising edge. Races run B first, A first, B first; the first one starts
* from the operating point and only sets a known state.
va a_source 0 pwl(0 0 1.301u 0 1.3015u {vdd} 1.505u {vdd} 1.5055u 0
+ 2.3u 0 2.3005u {vdd} 2.505u {vdd} 2.5055u 0
+ 3.301u 0 3.3015u {vdd} 3.505u {vdd} 3.5055u 0)
vb b_source 0 pwl(0 0 1.3u 0 1.3005u {vdd} 1.505u {vdd} 1.5055u 0
+ 2.301u 0 2.3015u {vdd} 2.505u {vdd} 2.5055u 0
+ 3.3u 0 3.3005u {vdd} 3.505u {vdd} 3.5055u 0)

* each chain's last two inverters, as drawn in the delay chain
xpa1 a_mid a_source vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345
xna1 a_mid a_source vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xpa2 a a_mid vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345
xna2 a a_mid vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xpb1 b_mid b_source vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345
xnb1 b_mid b_source vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xpb2 b b_mid vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345
xnb2 b b_mid vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69

xdut vdd vss a b clk pd phase_det

* channel wires, and the controller reading pd through its one-threshold bridge
cwire_a a vss 5f
cwire_b b vss 5f
cwire_pd pd vss 10f
apd_bridge [pd] [pd_digital] pd_bridge
.model pd_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2})

.control
set num_threads=1
save v(a) v(b) v(clk) v(pd)
tran 0.1n 3.6u 0 50p

let vd = @vdd[dc]
let hi = 0.9 * vd
let lo = 0.1 * vd
let half = 0.5 * vd

* PD is judged from the later arrival to 20 ns after the rising edge that samples it. The figure ends at
* the first sample after PD last left full swing, so a wrong or lost decision counts as the whole window.
let resolve = 0
foreach race 2 3
  let tfall = $race * 1u
  let tfrom = tfall + 0.1u
  let tto = tfall + 0.45u
  meas tran ta when v(a)=$&half rise=1 from=$&tfrom to=$&tto
  meas tran tb when v(b)=$&half rise=1 from=$&tfrom to=$&tto
  let tfrom = tfall + 0.45u
  let tto = tfall + 0.55u
  meas tran tsample when v(clk)=$&half rise=1 from=$&tfrom to=$&tto
  let tfirst = ta
  let tlater = tb
  if tb lt ta
    let tfirst = tb
    let tlater = ta
  end
  let tend = tsample + 20n

  let window = (time ge tlater) * (time le tend)
  if ta lt tb
    let outside = window * (v(pd) lt hi)
    let reached = (time ge tfirst) * (v(pd) ge hi)
  else
    let outside = window * (v(pd) gt lo)
    let reached = (time ge tfirst) * (v(pd) le lo)
  end
  let settle = 0
  let tout = vecmax(outside * time)
  if tout gt 0
    let tin = vecmin((time gt tout) * time + (time le tout) * 1)
    let settle = tin - tlater
  end
  let tdecide = vecmin(reached * time + (1 - reached) * 1)

  if ta lt tb
    let a_first_ns = settle * 1e9
    let a_first_separation_ns = (tlater - tfirst) * 1e9
    let a_first_pd_after_first_ns = (tdecide - tfirst) * 1e9
  else
    let b_first_ns = settle * 1e9
    let b_first_separation_ns = (tlater - tfirst) * 1e9
  end
  if settle gt resolve
    let resolve = settle
  end
end

let resolve_ns = resolve * 1e9
print a_first_separation_ns a_first_pd_after_first_ns a_first_ns b_first_separation_ns b_first_ns
print resolve_ns
.endc

.end
