Cuspa delay chain arrival after the falling clock edge at VCTRL = 0.9 V

vdd vdd 0 {vdd}
vss vss 0 0

* clock through a two-stage buffer of kit devices, so the chain sees real edges;
* high at the operating point, which holds the chain in reset, falling at 0.5 us and 1.5 us
vclk clk_source 0 pulse({vdd} 0 0.5u 1n 1n 500n 1u)
xbuf1p clk_mid clk_source vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726
xbuf1n clk_mid clk_source vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
xbuf2p clk clk_mid vdd vdd sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nrd=0.0863 nrs=0.0863
xbuf2n clk clk_mid vss vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726
cwire_clk clk vss 40f

* vctrl at the reference, from 10 kOhm as vref drives chain b
vvctrl vctrl_source 0 0.9
rvctrl vctrl_source vctrl 10k

xdut vdd vss clk vctrl out delay_chain

* the phase detector's input pair on out, and the channel wire to it
xloadp load_node out vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
xloadn load_node out load_tail vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xloadc load_tail vdd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
cwire_out out vss 5f

.control
set num_threads=1
save v(clk) v(out)
tran 0.5n 2u

* the second race, after one full reset from the first rising edge
let half = 0.5 * @vdd[dc]
meas tran t_fall when v(clk)=$&half fall=2
meas tran t_arrive when v(out)=$&half rise=1 from=1.5u
let arrival_ns = (t_arrive - t_fall) * 1e9
print arrival_ns
.endc
.end
