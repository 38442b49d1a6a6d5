* The clock has a breakpoint 5 ns before each edge, so the solver never runs its largest step into an
* edge. The source repeats from 0.5 us, so each point before an edge lies inside the repeated part and
* recurs. A step of about 19 ns into the rising edge flipped the phase detector's latches in the solver and
* lost decisions at high VINT, and without the point before the falling edge fast wins were lost there.
vclk clk_source 0 pwl(0 0 0.495u 0 0.5u 0 0.502u {vdd} 0.995u {vdd} 1u {vdd} 1.002u 0 1.495u 0 1.5u 0) r=0.5u
rclk clk_source clk 1k
