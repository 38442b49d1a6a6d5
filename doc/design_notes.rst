Design notes
============

Integrator reset margin
-----------------------
With a 3.2 pF Miller capacitor and no nulling resistor the phase margin in reset was 28 degrees, because the
feedback factor is 1 and the output drives about 21 pF. The Miller capacitor was raised to 6.5 pF with a 63 kOhm
res_high_po nulling resistor in series.

Reset switch pole
-----------------
With 1/0.5 reset switches (about 5 kOhm each) the switch resistance and the 20 pF photodiode formed a pole that
left 62.8 degrees at ff with a 1.6 V supply. The switches were widened to 2/0.5, which gives 67 degrees there.

Loop-gain method
----------------
Breaking the loop at IN and VINT read the reset loop gain about 55 dB low, because C_F and the closed switch carry
signal both ways. The stability bench now injects at the VCM pin, with the photodiode anode on a separate quiet
0.6 V source, and reads T = v(in) / (v(vcm) - v(in)).

Normal-mode bandwidth
---------------------
Compensation sized for the reset case leaves the normal-mode crossover near 55 kHz, so a packet's charge moves from
the photodiode capacitance to C_F over several slots and the summing node moves by about 45 mV per packet. The
residue readout accounts for the summing-node charge, but the loop and gain benches must still confirm it.
