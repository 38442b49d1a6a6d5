integrator output stage under packets and photocurrent across the vint range

.include benches/lib/photodiode.spice

.param range_hi=0
.param scale={1 + 7*range_hi}
.param iph={1u*scale}
.param ipacket={1.25u*scale}

* supplies and bench-set levels through a real source impedance
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm_source 0 0.6
rcm vcm_source vcm 1k
vrange range_source 0 {range_hi*vdd}
rrange range_source range_hi 1k

* reset for the first 2 us, from a 1 kOhm driver with 5 ns edges
vrst rst_source 0 pwl(0 {vdd} 2u {vdd} 2.005u 0)
rrst rst_source rst 1k

* bench sink standing in for the bias cell's 250 nA ibota output
ibota ibota 0 250n

xdut vdd vss vcm in vint rst ibota range_hi integrator
xpd in vcm photodiode
cchain vint 0 50f

* Slots of 1 us from 2 us. Photocurrent alone for five slots takes vint from vcm near the top of its
* range. Four packets against the photocurrent, three alone and one more against it take vint near the
* bottom, where it rests for the last three slots.
iphoto in vcm pwl(0 0 2u 0 2.005u {iph} 11u {iph} 11.005u 0 14u 0 14.005u {iph} 15u {iph} 15.005u 0)
ipk 0 in pwl(0 0 7u 0 7.005u {ipacket} 15u {ipacket} 15.005u 0)

.tran 1n 18u
.options method=gear

.control
save v(in) v(vcm) v(vint)
run
let error_mv = 1000*(v(in) - v(vcm))
meas tran vint_max max v(vint) from=2u to=18u
meas tran vint_min min v(vint) from=2u to=18u
meas tran in_high_mv max error_mv from=2.2u to=18u
meas tran in_low_mv min error_mv from=2.2u to=18u

* summing-node error at the slot ends, where the next decision would read vint
meas tran end_top_mv find error_mv at=7u
meas tran end_pair_mv find error_mv at=11u
meas tran end_bottom_mv find error_mv at=15u
meas tran end_rest_mv find error_mv at=16u
print vint_max vint_min in_high_mv in_low_mv end_top_mv end_pair_mv end_bottom_mv end_rest_mv
.endc

.end
