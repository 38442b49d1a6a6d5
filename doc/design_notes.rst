Design notes
============

Every figure in these notes comes from ngspice on the schematic netlists. Each note names the bench and the commit
that its run used.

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
the photodiode capacitance to C_F over several slots. In the loop bench at tt (sign-off run at commit a80b4f4) IN
moves between 49 mV below and 68 mV above VCM through the frame. The residue readout takes the summing-node charge
into account, and count plus residue reads within 0.011 count of ideal at every corner in that run.

Bias schematic short
--------------------
xschem exited with status 10 when netlisting the bias cell, and CI failed there. The pedestal stack had been placed
over the diode array, so wire ends touched and joined IPED to the pedestal diode net. The stack was moved clear of
the array; the Makefile still fails on any non-zero xschem exit.

False leakage from gmin
-----------------------
The pedestal is about 20 pA, and ngspice's default gmin of 1 pS across every junction adds about 0.6 pA per node
at 0.6 V. The bias and supply benches set gmin to 1e-15 so that only the kit's own leakage is counted.

Pedestal stack at the slow corner
---------------------------------
The first pedestal was a 30-device series stack under a 20-device diode array, 134 devices in all, which cost more
simulation time than the rest of the bias cell. A stack of six L=20 devices had no operating point at ss_cold. The
pedestal is now one W=76 L=4 diode (20 fingers) and ten 0.42/12 devices in series: 19.2 pA at tt, 17.2 pA at
ss_cold, 21.2 pA at ff_hot, 18.0 pA at 70 C (``signoff sim`` of the bias bench at
each corner, commit 5bdb530).

Whole-channel simulation time
-----------------------------
The first whole-channel transient ran for more than 16 CPU minutes without finishing. Two causes: XSPICE forces
trtol to 1 when a digital device is present, and a time step of 2 ns also sets the largest step to 2 ns. The
channel decks now run with a 10 ns step and a 50 ns largest step, and set xtrtol so that the truncation-error
control still resolves the comparator's edges.

One controller a process
------------------------
d_cosim loads Icarus as a shared library that serves one simulation a process and cannot be reset, so a deck
cannot run the channel at several inputs with alter and reset. The gain bench writes one deck for each input and
runs them as separate ngspice processes.

Comparator offset from the detector pull-up
-------------------------------------------
The delay chain's 0.42/0.15 detector pull-up set its trip point at VDD - |Vtp|, and the threshold mismatch of so
short a device added to the comparator's offset. It is now 0.84/1.

Bias settling after the pedestal change
---------------------------------------
After the pedestal was rebuilt, the IDAC current reaches 0.1% of its operating point 263 us after the start of a
10 us supply ramp at tt, against 137 us at ss_cold and 145 us at ff_hot (bias bench at each corner, commit 5bdb530).
At tt it is within 0.15% after 150 us and then creeps with a time constant near 150 us. In the loop bench INT_RST
falls 286.5 us after the start of its ramp, and the frame at tt reads within 0.005 count (sign-off run at commit
a80b4f4), so this is noted here and in the pending list, and not yet changed.

Packet step bent by the preset
------------------------------
The first gain run at tt (``signoff sim``, commit 5bdb530) read one mismatch sample 3.8% high at 20 nA. Its packet step came out at 142 mV against
about 157 mV in every other run. The step is fitted from the change of held charge per slot, and the 2.4 pC preset
early in the frame made three slots rise far faster than the rest. With only four packets in the frame, the fit
took part of that rise as packet charge. The fit now takes the bench's input current in each slot as a third
term, so a preset slot carries its own rise. Read again from the same run, every sample lies within 1.3%.

False decisions at zero input
-----------------------------
The offset bench failed at 70 C in mismatch samples (``signoff sim`` at commit 5bdb530 and the sign-off run at
commit eb07aec), with a packet delivered while VINT sat near 0.6 V, 300 mV
below VREF. Two different events were found. With xtrtol=7, the timing node of chain A fell from 1.75 V to 0.08 V
in one 28 ns step, because the chain's detector output floats low while CLK is high and closes a regenerative loop
with the timing node. Tighter step control (xtrtol=2) removed that one. The second remained at every setting tried,
from a 5 ns largest step to chgtol=1e-17, at a different slot in each: when chain B won, the PD latch flipped to
PD = 1 in the step where its clear was released. The clear input was a three-input NAND of CLK and both arbiter
outputs, so a win by chain B released the clear and left the latch holding its state by itself while CLK was
high. The clear is now a NAND of CLK and chain A's arbiter output, so a win by B drives the latch low until the
falling edge and the latch holds only while CLK is low. With that change (commit a80b4f4) the five mismatch samples at 70 C run
without a packet, and the comparator bench still holds PD at all three corners.

Summing-node term at the capacitor corners
------------------------------------------
The first whole sign-off run (commit eb07aec) read the gain at 20 nA 4.1% low at ss_cold and 2.5% high at ff_hot, with tt within 0.2%. The
error was about a tenth of a count in every frame whatever the input, so it came from the readout and not from
the packet. The summing-node term scales with 1 / C_F, and the readout used the nominal 8 pF while the packet
step showed 8.45 pF at ss_cold and 7.55 pF at ff_hot. IN settles by several millivolts through the frame after
reset at ss_cold, and the preset moves it by 50 mV, so the wrong ratio left up to 0.14 count. The readout now
takes C_F from the measured step (1.25 pC over the step), and read again from the same runs the error at 20 nA
is -1.1% at ss_cold and +0.1% at ff_hot.

Floating detector output in the delay chain
-------------------------------------------
The detector output ``det`` of each delay chain is pulled low while CLK is low and was left floating while CLK is
high, until the detector pull-up lifts it. With only a few femtofarads and no conductance on that node, one long
time step could settle it high, and the regeneration device then pulled the timing node low (chain A fell from
1.75 V to 0.08 V in one 28 ns step, offset bench at 70 C with xtrtol=7, commit 5bdb530). A keeper of three
0.42/10 nfet_01v8 in series, gated by ``detb``, now holds ``det`` low with about 4 uS and lets go once the output
buffer switches. A single 0.42/20 device cannot serve, because its BSIM4 parameter check fails at ss (negative
pclm) and the run ends in NaN.

The keeper delays the decision, because the detector pull-up must first carry the keeper's current. At
VINT = VREF +- 10 mV the decision now takes 251 ns at tt, 370 ns at ss_cold and 170 ns at ff_hot, against 200 ns,
303 ns and 131 ns without the keeper (comparator bench, schematic, commit bb398ee). The same offset deck without
the keeper at xtrtol=7 gave no false packet in five mismatch samples at 70 C at commit cae9c31, so the event
could not be reproduced once the PD latch was mended, and the keeper stands as the cure for its cause.

Operating point of the settled-start decks
------------------------------------------
d_cosim holds INT_RST low in the operating point, so C_F is open there and the OTA has no feedback. At ss_cold
and 900 nA that operating point put IN at -0.51 V and VINT on the rail, and IN was still 135 mV above VCM when
INT_RST fell after the eight reset slots (gain deck cut to 30 us, commit cae9c31). The gain and offset decks now
start IN and VINT at VCM with ``.ic`` (without ``uic``). In the same run IN then sits 0.9 mV from VCM after 5 us
and 0.13 mV from it when INT_RST falls, so the eight reset slots of the settled-start controller are kept.

The readout fails a frame, or the offset deck's calibration window, that starts with IN more than 10 mV from
VCM. In reset IN sits within the OTA's input offset of VCM (1.9 mV sigma). In the sign-off runs at tt, ss_cold
and ff_hot (commit 3864636) every settled start lies within 0.3 mV of VCM, and in the five mismatch samples of the
gain and offset benches at tt within 3.2 mV.

Time-step settings of the channel decks
---------------------------------------
The channel decks run with ``method=gear xtrtol=7 klu`` and a 50 ns largest step, without ``bypass``. Each
setting was judged on count plus residue against a tight run (gear, xtrtol=1, 20 ns largest step) of the gain
deck of commit 7a8008c at tt, on the schematic:

.. list-table::
   :header-rows: 1

   * - setting
     - error at 20 nA
     - error at 500 nA
     - iterations at 500 nA
   * - tight run
     - -0.0008 count
     - +0.0065 count
     - 346,651
   * - gear, xtrtol=7, klu (chosen)
     - -0.0003 count
     - +0.0008 count
     - 140,467
   * - the same with a 200 ns largest step
     - +0.0060 count
     - -0.0020 count
     - 128,967
   * - trapezoidal, xtrtol=7, klu
     - -0.0063 count
     - +0.0050 count
     - 107,669
   * - gear, xtrtol=7, klu, bypass=1
     - +0.0025 count
     - -0.0044 count
     - 142,734
   * - trapezoidal, xtrtol=7, klu, bypass=1, 200 ns
     - -0.0206 count
     - +0.0419 count
     - 97,937

``bypass=1`` halves the device evaluation time, but it skips devices whose terminals move less than the
tolerance, and their charge is then lost. In the offset deck of the same commit at 70 C (mismatch sample 1, cut
to 200 us) it read -75 pA with gear and +2 pA with trapezoidal integration, where both methods read +17.1 pA
without it. In the
loop deck it also bent the bias settling: the IDAC current wandered by 0.15% after 240 us with trapezoidal
integration and took 233 us to reach 0.1% with gear.

Without ``bypass`` the two methods agree at tt and ss_cold: from the supply ramp the IDAC current reaches 0.1%
of its final value 142.5 us into the loop deck at tt and 139.5 us at ss_cold with either, monotonically, and
within 0.01% after 190 us. At ff_hot trapezoidal integration stopped with a timestep too small 21 us into the
ramp (on the body node of chain B's detector pull-up), while gear reached 0.1% at 146.5 us. Gear costs about
30% more iterations than trapezoidal integration and is used in every channel deck. The 0.15% tail of the bias
bench at tt does not appear in these decks by either method.

Summing-node capacitance
------------------------
The residue readout takes the summing-node charge as (C_F + C_PD + C_IN) times the change of IN. C_IN, the
capacitance at IN besides C_F and the photodiode, is measured at the start of every loop, gain and offset run,
at the corner and sample of that run (``benches/input_cap.sp``). The channel sits at rest with the clock low,
and a servo (an inductor with a 0.3 V source from VINT to IN) sets the loop's operating point while leaving the
loop closed through C_F above a few hertz. An AC current into IN gives

    C_IN = Im((1 - v_IN / R_sh) / v_IN) / omega - C_PD - C_F (1 - Re(v_VINT / v_IN))

where R_sh is the photodiode's 1 GOhm shunt and C_F is read from the integrator's own feedback capacitor
instances, their mismatch included. A known 1 pF
added at IN reads back as 1.000 pF. C_IN is taken at 20 kHz, where the loop gain is about 10. It falls above
100 kHz (0.19 pF at 100 kHz, 0.07 pF at 630 kHz, negative above 1 MHz at tt), where the OTA's phase shift turns
part of the input current into a loss.

.. list-table::
   :header-rows: 1

   * - corner
     - C_IN
   * - tt
     - 0.196 pF
   * - ss_cold
     - 0.190 pF
   * - ff_hot
     - 0.205 pF
   * - tt at 70 C
     - 0.202 pF

The readout is sensitive to both capacitances wherever IN has moved between the frame's boundaries, and the
present integrator leaves IN tens of millivolts from its start after a burst of packets. Read again from the
gain runs of the table above (20 nA and 500 nA at tt), C_PD 2% high moves the gain error by -0.69% at 20 nA and
-0.02% at 500 nA, and C_IN 0.3 pF high by -0.51% and -0.015%. Taking C_IN as zero moves it by +0.34% at 20 nA.

Readout of a cut run
--------------------
The offset readout fitted its two slopes to whatever boundaries lay inside each window, so a table cut cleanly at
a line boundary at 200 us of 392 us read 20 pA and passed. Each window must now hold boundaries within one slot of
both of its ends. A channel frame already failed without its count_valid, and tests cut both tables at a line
boundary.

Run cost
--------
A clean clone on a slower machine ran the gain bench's five inputs as five ngspice processes inside one sign-off
worker, the load rose near 20, and the loop bench at tt ran past its 30-minute time-out. Each channel bench now
runs one ngspice at a time: the C_IN deck, then the channel deck or the gain deck at each input in turn.

CPU times below are user time of one ngspice thread on this machine, from the sign-off runs of commit 3864636
(``signoff sim`` at tt, ss_cold and ff_hot with ``-j 2``, schematic). The machine's speed varies with the load of
other jobs, so each figure is given with the supply figure, the user CPU of ``signoff sim signoff/cuspa.toml
supply --corner tt``, measured beside it: 26.8 s during these runs, and 14.8 s to 16.0 s when the machine was
idle.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - cycles a run
     - CPU a run (supply figure 26.8 s)
   * - loop (C_IN deck, supply ramp, 256 reset slots, one frame)
     - 3 corners
     - 492
     - 351 s at tt, 346 s at ss_cold, 343 s at ff_hot
   * - gain (C_IN deck, then five settled frames in turn)
     - 3 corners and 5 mismatch samples
     - 5 x 212
     - 796 s at tt, 722 s at ss_cold, 607 s at ff_hot
   * - offset (C_IN deck, calibration and zero input at 70 C)
     - 3 corners and 5 mismatch samples
     - 392
     - 181 s at tt, 171 s at ss_cold, 164 s at ff_hot
   * - comparator (one race per slot, then 21 short runs)
     - 3 corners and 10 mismatch samples
     - 13
     - 29 s
   * - C_IN deck (AC, inside each channel run)
     - 1 in each channel run
     - none
     - 1 s to 4 s

These add up to about 9,000 s for the channel and comparator benches of a whole sign-off at that supply figure,
or about 5,000 s at 14.4 s. Alone on the idle machine (supply figure 14.8 s before and 16.0 s after), the gain
deck at 500 nA and tt took 140.8 s for its 212 slots: 140,467 iterations, 26,104 time points of which 6,040 were
rejected, and 102 s of device evaluation. A 200-cycle transient therefore takes about 133 s against the plan's
60 s. ``bypass=1`` would cut it by about 40% but leaks charge from the summing node, and trapezoidal integration by
about 20% but stalls at ff_hot, so neither is used.
