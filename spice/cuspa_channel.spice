* cuspa channel: integrator, current dac, bias, time-based comparator
.subckt cuspa_channel vdd vss vcm vdump vref iref clk in vint dac_en int_rst pd range_hi

* integrator and dac
xintegrator vdd vss vcm in vint int_rst ibota range_hi integrator
xidac vdd vss idac vcasp in vdump dac_en idac
xbias vdd vss iref idac vcasp ibota in range_hi bias

* comparator: chain a races chain b from every falling clock edge
xchain_a vdd vss clk vint arrival_a delay_chain
xchain_b vdd vss clk vref arrival_b delay_chain
xphase vdd vss arrival_a arrival_b clk pd phase_det

.ends
