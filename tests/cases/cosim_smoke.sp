* controller through d_cosim: reset, a fixed pd pattern and three frames of 10 slots

.param vdd=1.8
.include $ROOT/benches/lib/controller.spice

vdd vdd 0 {vdd}
vss vss 0 0

* clock, 1 mhz, first rising edge at 1 us, and rst_n released 200 ns before it
vclk clks 0 pulse(0 {vdd} 1u 2n 2n 498n 1u)
rclk clks clk 1k
vrst rsts 0 pwl(0 0 0.8u 0 0.81u {vdd})
rrst rsts rst_n 1k

* pd high from 600 ns into every third slot to the next falling edge, with slow edges
vpd pds 0 pulse(0 {vdd} 1.5u 100n 20n 880n 3u)
rpd pds pd 1k

vrange range 0 0
xctrl vdd vss clk rst_n pd range dac_en int_rst range_hi count_valid over_range
+ count13 count12 count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0
+ controller_fast frame_len=10

* next stage
cdac_en dac_en 0 5f
cint_rst int_rst 0 5f
crange_hi range_hi 0 5f
cvalid count_valid 0 5f
cover over_range 0 5f

.control
set num_threads=1
save vdd dac_en int_rst range_hi count_valid over_range
+ count13 count12 count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0
tran 10n 41u

* count read as a number, and slots with dac_en high in each frame
let half = v(vdd) / 2
let code = (v(count13) gt half) * 8192 + (v(count12) gt half) * 4096 + (v(count11) gt half) * 2048
+ + (v(count10) gt half) * 1024 + (v(count9) gt half) * 512 + (v(count8) gt half) * 256
+ + (v(count7) gt half) * 128 + (v(count6) gt half) * 64 + (v(count5) gt half) * 32
+ + (v(count4) gt half) * 16 + (v(count3) gt half) * 8 + (v(count2) gt half) * 4
+ + (v(count1) gt half) * 2 + (v(count0) gt half)
let dac = v(dac_en) gt half
let valid = v(count_valid) gt half
let reset = v(int_rst) gt half
* windows start 10 ns after a rising edge, past the bridge delays
meas tran reset_time integ reset from=1.01u to=20.01u
meas tran reset_dac_time integ dac from=0 to=9.01u
meas tran frame0_dac_time integ dac from=9.01u to=19.01u
meas tran frame1_dac_time integ dac from=19.01u to=29.01u
meas tran frame2_dac_time integ dac from=29.01u to=39.01u
meas tran frame0_count find code at=19.5u
meas tran frame1_count find code at=29.5u
meas tran frame2_count find code at=39.5u
meas tran valid_time integ valid from=1.01u to=40.01u
meas tran over_time integ v(over_range) from=0 to=41u
meas tran range_hi_time integ v(range_hi) from=0 to=41u

let reset_slots = reset_time / 1u
let reset_dac_en_slots = reset_dac_time / 1u
let frame0_dac_en_slots = frame0_dac_time / 1u
let frame1_dac_en_slots = frame1_dac_time / 1u
let frame2_dac_en_slots = frame2_dac_time / 1u
let valid_slots = valid_time / 1u
let over_range_slots = over_time / 1u
let range_hi_slots = range_hi_time / 1u
echo "reset_slots = $&reset_slots"
echo "reset_dac_en_slots = $&reset_dac_en_slots"
echo "frame0_dac_en_slots = $&frame0_dac_en_slots"
echo "frame1_dac_en_slots = $&frame1_dac_en_slots"
echo "frame2_dac_en_slots = $&frame2_dac_en_slots"
echo "valid_slots = $&valid_slots"
echo "over_range_slots = $&over_range_slots"
echo "range_hi_slots = $&range_hi_slots"
.endc
.end
