Cuspa summing-node capacitance besides C_F and C_PD, from an AC current into IN

.include spice/cuspa_channel.spice
.include benches/lib/photodiode.spice
.include benches/lib/reference.spice

* channel at rest: clock high, so both chains sit in reset, DAC_EN and INT_RST low
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vss vss 0 0
vcm_source vcm_source 0 0.6
rcm vcm_source vcm 1k
vdump_source vdump_source 0 0.6
rdump vdump_source vdump 100
vref_source vref_source 0 0.9
rref vref_source vref 10k
vclk clk_source 0 {vdd}
rclk clk_source clk 1k
vdac_en dac_en_source 0 0
rdac_en dac_en_source dac_en 1k
vint_rst int_rst_source 0 0
rint_rst int_rst_source int_rst 1k
* The bank of the 8 uA range joins IN through its T-switch, whose resistance turns the OTA's large
* imaginary gain into tens of picofarads of false capacitance at the test frequency. C_IN is therefore
* measured with the bank out in either range. In the 8 uA range the bank's capacitors to VINT add to the
* C_F that the deck prints, and those of the bank's and the switch's nets to other nets add to C_IN.
vrange_hi range_hi_source 0 0
rrange_hi range_hi_source range_hi 1k

xchannel vdd vss vcm vdump vref iref clk in vint dac_en int_rst pd range_hi cuspa_channel
xreference iref vss reference value=100n
xphotodiode in vcm photodiode iph=0 idark=30p

* The servo gives the open loop its operating point, VINT 0.3 V above IN, and is open at the test
* frequencies. The residue readout wants the capacitance at the slow end of the loop's response.
vservo vint servo 0.3
lservo servo in 1t
iinject vss in dc 0 ac 1
ctest in vss 1e-18

.control
set num_threads=1
op
let feedback = feedback_capacitance
set feedback = "$&feedback"
let range_feedback = range_feedback_capacitance
let range_feedback_pf = range_feedback * 1e12
echo "c_f_pf = $&range_feedback_pf"

* C_IN is what the AC current charges besides C_PD and C_F, with VINT moving as the loop moves it
ac lin 1 20k 20k
let gain = v(vint) / v(in)
let c_total = imag((1 - v(in) / 1g) / v(in)) / (2 * pi * frequency)
let c_in_pf = (c_total - 20p - $feedback * (1 - real(gain))) * 1e12
let vint_gain = mag(gain)
echo "c_in_pf = $&c_in_pf"
echo "vint_gain = $&vint_gain"
set c_in_pf = "$&c_in_pf"

ac lin 1 100k 100k
let gain = v(vint) / v(in)
let c_total = imag((1 - v(in) / 1g) / v(in)) / (2 * pi * frequency)
let c_in_100k_pf = (c_total - 20p - $feedback * (1 - real(gain))) * 1e12
echo "c_in_100k_pf = $&c_in_100k_pf"

* a known 1 pF at IN must read back as 1 pF
alter ctest 1p
ac lin 1 20k 20k
let gain = v(vint) / v(in)
let c_total = imag((1 - v(in) / 1g) / v(in)) / (2 * pi * frequency)
let c_test_pf = (c_total - 20p - $feedback * (1 - real(gain))) * 1e12 - $c_in_pf
echo "c_test_pf = $&c_test_pf"

* the range's C_IN: the bank's and the T-switch's capacitance to other nets, summed from the netlist
let c_in_range_pf = $c_in_pf + (range_input_capacitance) * 1e12
echo "c_in_range_pf = $&c_in_range_pf"
.endc

.end
