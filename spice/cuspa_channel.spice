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

* wire estimates
cwire_in in vss 25f
cwire_vint vint vss 30f
cwire_idac idac vss 40f
cwire_vcasp vcasp vss 20f
cwire_ibota ibota vss 15f
cwire_clk clk vss 40f
cwire_arrival_a arrival_a vss 5f
cwire_arrival_b arrival_b vss 5f
cwire_pd pd vss 10f
cwire_dac_en dac_en vss 10f
cwire_int_rst int_rst vss 10f
cwire_range_hi range_hi vss 10f
.ends
