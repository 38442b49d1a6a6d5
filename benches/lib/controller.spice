* conversion controller: the logic runs in icarus through d_cosim, between xspice bridges

* pins of the logic, as digital nodes
.subckt controller_pins vdd vss clk rst_n pd range dac_en int_rst range_hi count_valid over_range
+ count13 count12 count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1
+ count0 clk_d rst_n_d pd_d range_d frame_len13_d frame_len12_d frame_len11_d frame_len10_d
+ frame_len9_d frame_len8_d frame_len7_d frame_len6_d frame_len5_d frame_len4_d frame_len3_d
+ frame_len2_d frame_len1_d frame_len0_d dac_en_d int_rst_d range_hi_d count_valid_d over_range_d
+ count13_d count12_d count11_d count10_d count9_d count8_d count7_d count6_d count5_d count4_d
+ count3_d count2_d count1_d count0_d frame_len=200

* one threshold at vdd/2, so a slow edge never reads as unknown
ain [clk rst_n pd range] [clk_d rst_n_d pd_d range_d] pin_in
.model pin_in adc_bridge in_low={vdd/2} in_high={vdd/2}

* frame length bits
vframe_len13 frame_len13 0 {floor(frame_len/8192) - 2*floor(frame_len/16384)}
vframe_len12 frame_len12 0 {floor(frame_len/4096) - 2*floor(frame_len/8192)}
vframe_len11 frame_len11 0 {floor(frame_len/2048) - 2*floor(frame_len/4096)}
vframe_len10 frame_len10 0 {floor(frame_len/1024) - 2*floor(frame_len/2048)}
vframe_len9 frame_len9 0 {floor(frame_len/512) - 2*floor(frame_len/1024)}
vframe_len8 frame_len8 0 {floor(frame_len/256) - 2*floor(frame_len/512)}
vframe_len7 frame_len7 0 {floor(frame_len/128) - 2*floor(frame_len/256)}
vframe_len6 frame_len6 0 {floor(frame_len/64) - 2*floor(frame_len/128)}
vframe_len5 frame_len5 0 {floor(frame_len/32) - 2*floor(frame_len/64)}
vframe_len4 frame_len4 0 {floor(frame_len/16) - 2*floor(frame_len/32)}
vframe_len3 frame_len3 0 {floor(frame_len/8) - 2*floor(frame_len/16)}
vframe_len2 frame_len2 0 {floor(frame_len/4) - 2*floor(frame_len/8)}
vframe_len1 frame_len1 0 {floor(frame_len/2) - 2*floor(frame_len/4)}
vframe_len0 frame_len0 0 {floor(frame_len/1) - 2*floor(frame_len/2)}
alength
+ [frame_len13 frame_len12 frame_len11 frame_len10 frame_len9 frame_len8 frame_len7 frame_len6 frame_len5 frame_len4 frame_len3 frame_len2 frame_len1 frame_len0]
+ [frame_len13_d frame_len12_d frame_len11_d frame_len10_d frame_len9_d frame_len8_d frame_len7_d frame_len6_d frame_len5_d frame_len4_d frame_len3_d frame_len2_d frame_len1_d frame_len0_d]
+ length_in
.model length_in adc_bridge in_low=0.5 in_high=0.5

* outputs, each through 1 kohm to its pin
aout
+ [dac_en_d int_rst_d range_hi_d count_valid_d over_range_d count13_d count12_d count11_d count10_d count9_d count8_d count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d]
+ [dac_en_a int_rst_a range_hi_a count_valid_a over_range_a count13_a count12_a count11_a count10_a count9_a count8_a count7_a count6_a count5_a count4_a count3_a count2_a count1_a count0_a]
+ pin_out
.model pin_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n
rdac_en dac_en_a dac_en 1k
rint_rst int_rst_a int_rst 1k
rrange_hi range_hi_a range_hi 1k
rcount_valid count_valid_a count_valid 1k
rover_range over_range_a over_range 1k
rcount13 count13_a count13 1k
rcount12 count12_a count12 1k
rcount11 count11_a count11 1k
rcount10 count10_a count10 1k
rcount9 count9_a count9 1k
rcount8 count8_a count8 1k
rcount7 count7_a count7 1k
rcount6 count6_a count6 1k
rcount5 count5_a count5 1k
rcount4 count4_a count4 1k
rcount3 count3_a count3 1k
rcount2 count2_a count2 1k
rcount1 count1_a count1 1k
rcount0 count0_a count0 1k
.ends

* 256 reset slots, for benches that start from a supply ramp
.subckt controller vdd vss clk rst_n pd range dac_en int_rst range_hi count_valid over_range count13
+ count12 count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0
+ frame_len=200
xpins vdd vss clk rst_n pd range dac_en int_rst range_hi count_valid over_range count13 count12
+ count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 clk_d rst_n_d
+ pd_d range_d frame_len13_d frame_len12_d frame_len11_d frame_len10_d frame_len9_d frame_len8_d
+ frame_len7_d frame_len6_d frame_len5_d frame_len4_d frame_len3_d frame_len2_d frame_len1_d
+ frame_len0_d dac_en_d int_rst_d range_hi_d count_valid_d over_range_d count13_d count12_d count11_d
+ count10_d count9_d count8_d count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d
+ controller_pins
+ frame_len={frame_len}
alogic
+ [clk_d rst_n_d pd_d range_d frame_len13_d frame_len12_d frame_len11_d frame_len10_d frame_len9_d frame_len8_d frame_len7_d frame_len6_d frame_len5_d frame_len4_d frame_len3_d frame_len2_d frame_len1_d frame_len0_d]
+ [dac_en_d int_rst_d range_hi_d count_valid_d over_range_d count13_d count12_d count11_d count10_d count9_d count8_d count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d]
+ logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cuspa_ctrl.vvp"]
.ends

* 8 reset slots, for benches that start from a settled bias
.subckt controller_fast vdd vss clk rst_n pd range dac_en int_rst range_hi count_valid over_range
+ count13 count12 count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0
+ frame_len=200
xpins vdd vss clk rst_n pd range dac_en int_rst range_hi count_valid over_range count13 count12
+ count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 clk_d rst_n_d
+ pd_d range_d frame_len13_d frame_len12_d frame_len11_d frame_len10_d frame_len9_d frame_len8_d
+ frame_len7_d frame_len6_d frame_len5_d frame_len4_d frame_len3_d frame_len2_d frame_len1_d
+ frame_len0_d dac_en_d int_rst_d range_hi_d count_valid_d over_range_d count13_d count12_d count11_d
+ count10_d count9_d count8_d count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d
+ controller_pins
+ frame_len={frame_len}
alogic
+ [clk_d rst_n_d pd_d range_d frame_len13_d frame_len12_d frame_len11_d frame_len10_d frame_len9_d frame_len8_d frame_len7_d frame_len6_d frame_len5_d frame_len4_d frame_len3_d frame_len2_d frame_len1_d frame_len0_d]
+ [dac_en_d int_rst_d range_hi_d count_valid_d over_range_d count13_d count12_d count11_d count10_d count9_d count8_d count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d]
+ logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cuspa_ctrl_fast.vvp"]
.ends
