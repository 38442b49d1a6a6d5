Cuspa photocurrent-to-digital converter
=======================================

Cuspa converts a photodiode current into a 14-bit count every 10 ms (100 samples per second) on SKY130. It is made
for the fluorescence channel of an implantable neural recording chip, where the photodiode sees a GCaMP calcium
indicator. The photocurrent is integrated on a feedback capacitor, and a cascoded PMOS current DAC removes a packet
of charge in every 1 us slot in which a time-based comparator finds the integrator output above its reference. The
packets counted in a frame measure the charge that the photodiode delivered.

The pin ``range`` selects one of two full-scale ranges:

.. list-table::
   :header-rows: 1

   * - range
     - full scale
     - packet
     - feedback capacitance
     - one count in a 10 ms frame
   * - 0
     - 1 uA
     - 1.25 pC (1.25 uA for one slot)
     - 8 pF
     - 125 pA
   * - 1
     - 8 uA
     - 10 pC (10 uA for one slot)
     - 64 pF
     - 1 nA

A packet moves the integrator output by 156 mV in either range. Full scale fills 80% of the slots, so it gives
8,000 counts in both ranges. The slot, the comparator and the counting are the same in both ranges.

.. code-block:: text

                VCM                         VREF
                 |                            |
    photodiode   |   +-- C_F (+ bank) --+     |            CLK
    (20 pF) ---- IN -+-[integrator OTA]-+-- VINT --[chain A]--+
                 |                                [chain B]--+--[phase_det]-- PD --+
                 +---- OUT [idac] DUMP --- VDUMP (= VCM)                           |
                         ^      ^                                                  v
                   IDAC  |      | DAC_EN <-------------------- [controller, cuspa_ctrl] <-- range, frame_len, rst_n
    IREF 100 nA --[bias]-+- IBOTA, IPED to IN, VCASP          INT_RST and RANGE_HI to the integrator,
                                                              RANGE_HI to the bias cell
                                                              count[13:0], count_valid, over_range

Operation
---------

Each rising edge of CLK starts a slot. At that edge the controller samples PD and drives DAC_EN for the whole slot,
so the DAC steers one packet out of the summing node when PD was high. The same edge resets both delay chains. The
falling edge clears PD and starts the race. Chain A is starved by VINT and chain B by VREF, so chain A arrives
first when VINT is above VREF, and the phase detector holds that decision on PD until the next falling edge. The
race therefore reads VINT in the second half of the slot, and its decision acts at the next rising edge.

The integrator is never reset between frames. The charge left on C_F at a frame's end is carried into the next
frame, so no charge is lost and the error of each count is the difference of two residues. A pedestal of about
20 pA is drawn from the summing node in both ranges, so the loop keeps counting at zero input.

After rst_n is released, INT_RST holds the integrator in reset for 256 slots while the bias settles, and frame 0
starts on the first slot after INT_RST falls. VINT starts that frame at VCM, 0.3 V below VREF, so the count of
frame 0 reads about 1.9 counts low in either range. Every slot carries a packet above 1.25 uA in the 1 uA range and
above 10 uA in the 8 uA range. over_range is set for a frame that is full or holds a run of 32 packets, and for the
frame after it.

The controller drives RANGE_HI to the analog blocks. When RANGE_HI is high, the bias cell adds seven times the DAC
current (8.75 uA) on a second gate line of its own, and the integrator switches a 56 pF bank in parallel with C_F
through a T-switch at the summing node and strengthens the OTA's output stage. RANGE_HI changes only while INT_RST
holds the integrator at VCM, so the bank joins without charge and a frame never mixes two packet sizes (Range
change, under Timing).

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - value
   * - VDD, VSS
     - supply
     - 1.6 V to 2.0 V
   * - VCM
     - input
     - 0.6 V, the virtual ground and the photodiode anode
   * - VDUMP
     - input
     - 0.6 V, sinks the DAC current while it is steered away from IN
   * - VREF
     - input
     - 0.9 V, the comparator reference
   * - IREF
     - input
     - 100 nA drawn from the pin
   * - CLK
     - input
     - 1 MHz, 50% duty
   * - IN
     - analog
     - summing node, photodiode cathode
   * - rst_n
     - input
     - active low, released synchronously to CLK
   * - frame_len[13:0]
     - input
     - slots per frame (10,000 for 100 S/s), 0 holds the counter idle
   * - range
     - input
     - 0 for the 1 uA range, 1 for the 8 uA range, synchronized like frame_len; a change drops the frame in
       progress and runs the reset again
   * - count[13:0], count_valid
     - output
     - count of the last frame, valid for one slot at each frame end
   * - over_range
     - output
     - set with count_valid for a frame that is full or holds a run of 32 packets, and for the frame after it

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - range 0 (1 uA range)
     - range 1 (8 uA range)
   * - supply VDD
     - 1.6 V to 2.0 V
     - 1.6 V to 2.0 V
   * - temperature
     - 0 C to 70 C
     - 0 C to 70 C
   * - clock
     - 1 MHz, 50% duty, edges of a few nanoseconds
     - the same
   * - photocurrent
     - 0 to 1 uA for the stated accuracy, counting up to 1.25 uA
     - 0 to 8 uA for the stated accuracy, counting up to 10 uA
   * - VCM and VDUMP
     - 0.6 V, characterised from sources of 1 kOhm (VCM) and 100 Ohm (VDUMP), VDUMP sinking 1.25 uA
     - the same, VDUMP sinking 10 uA
   * - VREF
     - 0.9 V, characterised from a source of 10 kOhm
     - the same
   * - IREF
     - 100 nA from a sink with at least 0.1 V of compliance (the pin sits 1.25 V below VDD at ss_cold, bias bench)
       and an output resistance far above 1.3 GOhm, because the pin follows VDD (Photodiode and reference pins);
       every figure here was taken with an ideal sink
     - the same, with an output resistance above 3.8 GOhm

Electrical characteristics
--------------------------

The figures in this datasheet come from one run: ``.ci/run`` on a clean clone of commit 0a91865 on 2026-12-24. It
ran ``signoff run`` on all seven configurations (the channel, the channel macro and the five drawn cells), each
ended in SIGNOFF PASS, and the run exited 0. The change of charge per packet, and the controller's power where its
row says so, come from later clean-clone runs that also ended all seven in SIGNOFF PASS. Each figure names the bench
that made it. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.6 V, 0 C, resistors and capacitors high) and ff_hot
(ff, 2.0 V, 70 C, resistors and capacitors low). The worst column is the worst corner, or the worst mismatch sample
where the row has a mismatch run.

The source column says what was simulated. No figure below comes from a schematic.

- "Extracted macro" is the channel macro ``cuspa_channel`` (Channel macro, below) extracted from its layout as one
  flat cell. It holds the integrator, idac, bias, two instances of delay_chain and phase_det, and the wiring
  between them with its capacitance.
- "Extracted" followed by cell names is a block bench on those cells alone, each extracted from its own layout.
- "Model" is the loop model (Loop model, below) with its parameters from block runs on the extracted cells at the
  same corner, temperature, range and mismatch sample, and with C_F and C_IN from the extracted macro.

The limits are the specification's, except those marked (own), which the project sets for itself. In the 8 uA
range the specification sets the function, phase margin and model agreement rows, and the project carries the
1 uA range's other limits over with every input scaled by 8.

1 uA range
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - characteristic
     - condition
     - tt
     - worst
     - limit
     - bench, source
   * - resolution
     - 10 ms frame, frame_len = 10,000
     - 14 bits, 8,000 counts at 1 uA
     -
     -
     - design
   * - count plus residue minus ideal
     - 500 nA, one 200-slot frame from power-up
     - -0.002 count
     - -0.021 count (ss_cold)
     - +-1 at tt, +-2
     - loop, extracted macro
   * - gain error
     - worst of 20, 60, 200, 500 and 900 nA, 200-slot frames read with the residue
     - 0.33%
     - 0.40% (ff_hot); 1.24% over 5 mismatch samples at tt
     - 2%
     - gain, extracted macro
   * - zero-input offset current
     - 70 C, photocurrent and dark current zero, untrimmed
     - 19.8 pA
     - 22.5 pA (ff_hot)
     - +-100 pA (stretch +-30 pA)
     - offset, extracted macro
   * - net zero-input current over mismatch
     - 70 C, 5 mismatch samples at tt
     - 18.0 pA to 21.1 pA
     - 18.0 pA
     - above 0 (own)
     - offset, extracted macro
   * - dynamic range
     - 70 C, 104 free-running zero-input 10 ms frames
     - 86.7 dB
     - 86.3 dB (ff_hot)
     - 78 dB (stretch 84 dB)
     - model
   * - zero-input floor
     - 70 C, rms after the mean is taken off
     - 0.37 count (46 pA)
     - 0.39 count (49 pA, ff_hot)
     -
     - model
   * - INL
     - 200 pA to 1 uA, end-point line, 10 ms frames
     - 0.025% FS
     - 0.025% FS (tt)
     - 0.2% FS
     - model
   * - model against transistors
     - largest count difference, 30, 150, 400, 700 and 950 nA, 200-slot frames
     - 1 count
     - 1 count at every corner
     - 1 count
     - agree, model and extracted macro
   * - change of charge per packet
     - 1.6 V to 2.0 V (run of commit b6415cb)
     - 0.023%
     - 0.034% (ff_hot)
     - 0.3%
     - supply, extracted bias, idac and integrator
   * - charge per packet
     - a slot within a run
     - 1.2503 pC
     - 1.2503 pC at every corner
     -
     - model's block run, extracted bias, idac and integrator
   * - charge per DAC_EN edge
     -
     - -0.17 fC
     - -0.19 fC (ff_hot)
     -
     - model's block run, extracted bias, idac and integrator
   * - integrator phase margin
     - photodiode at IN, worst of VINT 0.55, 0.9, 1.25 V and reset
     - 71.3 deg
     - 69.4 deg (ff_hot)
     - 55 deg
     - stability, extracted integrator
   * - integrator crossover
     - VINT at VREF
     - 477 kHz
     - 458 kHz (ff_hot)
     -
     - model's block run, extracted bias, idac and integrator
   * - OTA dc gain
     - VINT at VREF
     - 87.0 dB
     - 84.6 dB (ff_hot)
     -
     - model's block run, extracted bias, idac and integrator
   * - comparator decision time
     - after the falling edge, VINT = VREF +- 10 mV
     - 271 ns
     - 396 ns (ss_cold)
     - 450 ns (own)
     - comparator, extracted delay_chain and phase_det
   * - comparator offset
     - 10 mismatch samples at tt
     - -6.3 mV to +10.4 mV
     - +10.4 mV
     - +-20 mV (own)
     - comparator, extracted delay_chain and phase_det
   * - longest run of packets
     - 500 nA
     - 2
     - 2 at every corner
     - 2 (own)
     - loop, extracted macro
   * - summing-node charge one slot after a run
     - 500 nA
     - 0.015 packet
     - 0.018 packet (ff_hot)
     - 0.1 packet (own)
     - loop, extracted macro
   * - IDAC settling to 0.1%
     - from the start of a 10 us supply ramp
     - 172.9 us
     - 180.1 us (ff_hot); 168.3 us at ss_cold
     - 256 us at ss_cold (own)
     - startup and bias, extracted bias
   * - analog power
     - 1.8 V, 27 C, 1 MHz, converting 500 nA
     - 13.3 uW
     -
     - 30 uW
     - loop, extracted macro
   * - controller power
     - typical Liberty, 1 MHz, pd toggling once a slot, frame_len, range and rst_n static (run of commit 685d1db)
     - 12.4 uW
     -
     -
     - flow, routed controller

The floor in picoamperes is the floor in counts times 125 pA. The crossover is :math:`1 / (2 \pi \tau)` and the OTA
gain is :math:`20 \log_{10} A`, from the loop model's parameters :math:`\tau` and :math:`A` (333.5 ns and 22,269 at
tt, 347.3 ns and 17,061 at ff_hot). The comparator also decided every race the right way and held PD through the
rising edge at every corner. The IDAC settling at tt and ff_hot comes from the bias cell's own configuration
(startup bench), and at ss_cold the channel's bias bench, which also holds the extracted idac, reads the same
168.3 us.

8 uA range
~~~~~~~~~~

Every input of the 1 uA range is scaled by 8.

.. list-table::
   :header-rows: 1

   * - characteristic
     - condition
     - tt
     - worst
     - limit
     - bench, source
   * - resolution
     - 10 ms frame, frame_len = 10,000
     - 14 bits, 8,000 counts at 8 uA
     -
     -
     - design
   * - count plus residue minus ideal
     - 4 uA, one 200-slot frame from power-up
     - -0.26 count
     - -0.71 count (ss_cold)
     - +-1 at tt, +-2
     - loop, extracted macro
   * - gain error
     - worst of 160 nA, 480 nA, 1.6 uA, 4 uA and 7.2 uA, count plus residue against the nominal 10 pC packet
     - 0.086%
     - 0.127% (ss_cold); 1.32% over 5 mismatch samples at tt
     - 2% (own)
     - model
   * - zero-input offset current
     - 70 C, mean of the floor's frames, untrimmed
     - 30 pA
     - 35 pA (ff_hot)
     - +-100 pA (own)
     - model
   * - dynamic range
     - 70 C, 800 free-running zero-input 10 ms frames
     - 90.3 dB
     - 89.7 dB (ff_hot)
     - 78 dB (own)
     - model
   * - zero-input floor
     - 70 C, rms after the mean is taken off
     - 0.24 count (243 pA)
     - 0.26 count (262 pA, ff_hot)
     -
     - model
   * - INL
     - 1.6 nA to 8 uA, end-point line, 10 ms frames
     - 0.026% FS
     - 0.034% FS (ss_cold)
     - 0.2% FS (own)
     - model
   * - model against transistors
     - largest count difference, 240 nA, 1.2, 3.2, 5.6 and 7.6 uA, 200-slot frames
     - 1 count
     - 1 count at every corner
     - 1 count
     - agree, model and extracted macro
   * - change of charge per packet
     - 1.6 V to 2.0 V (run of commit b6415cb)
     - 0.168%
     - 0.194% (ss_cold)
     - 0.3% (own)
     - supply, extracted bias, idac and integrator
   * - charge per packet
     - a slot within a run
     - 9.993 pC
     - 9.988 pC (ss_cold)
     -
     - model's block run, extracted bias, idac and integrator
   * - charge per DAC_EN edge
     -
     - -0.24 fC
     - -0.38 fC (ff_hot)
     -
     - model's block run, extracted bias, idac and integrator
   * - integrator phase margin
     - photodiode at IN, worst of VINT 0.55, 0.9, 1.25 V and reset
     - 79.6 deg
     - 76.4 deg (ff_hot)
     - 55 deg
     - stability, extracted integrator
   * - integrator crossover
     - VINT at VREF
     - 543 kHz
     - 495 kHz (ss_cold)
     -
     - model's block run, extracted bias, idac and integrator
   * - OTA dc gain
     - VINT at VREF
     - 84.4 dB
     - 78.0 dB (ff_hot)
     -
     - model's block run, extracted bias, idac and integrator
   * - longest run of packets
     - 4 uA
     - 2
     - 2 at every corner
     -
     - loop, extracted macro
   * - summing-node charge one slot after a run
     - 4 uA
     - 0.025 packet
     - 0.061 packet (ss_cold)
     -
     - loop, extracted macro
   * - analog power
     - 1.8 V, 27 C, 1 MHz, converting 4 uA
     - 49.4 uW
     -
     - 60 uW (own)
     - loop, extracted macro

The floor in picoamperes is the floor in counts times 1 nA, and the offset is the mean count of the floor's frames
times 1 nA. The crossover and the OTA gain are derived as in the 1 uA range (293.1 ns and 16,580 at tt, 321.4 ns at
ss_cold, 7,931 at ff_hot). The longest run and the summing-node charge are printed by the loop bench in this range,
where no row judges them.

The transistor frames of the 8 uA range read low at every corner (-0.26, -0.71 and -0.17 count in the loop bench),
and the model's count plus residue lies 0.17 to 1.04 count above the transistors' at the five inputs of the
agreement bench. The packet's error of at most 0.12% does not explain this, and its cause has not been found
(Design notes, Range change). Both are within their rows.

Range-change bench
~~~~~~~~~~~~~~~~~~

The range-change bench converts a 100-slot frame at 500 nA in the 1 uA range, raises ``range``, converts a frame at
4 uA in the 8 uA range, and lowers ``range`` for a third frame at 500 nA. It runs the extracted macro with the
controller at tt and ss_cold. The bias bench changes RANGE_HI from the 1 uA to the 8 uA range with the bias and idac
cells alone, at ss_cold.

.. list-table::
   :header-rows: 1

   * - characteristic
     - condition
     - tt
     - ss_cold
     - limit
     - bench, source
   * - count plus residue minus ideal
     - 1 uA, 8 uA and 1 uA frames, each frame 0 after a change
     - -0.001, -0.28 and -0.001 count
     - -0.008, -0.69 and -0.008 count
     - +-2 (own)
     - range_change, extracted macro
   * - DAC current at the start of frame 0
     - against its value later in that frame, worst of the three frames
     - 0.0010%
     - 0.0012%
     - 0.1% (own)
     - range_change, extracted macro
   * - DAC current in frame 0
     - 1 uA, 8 uA and 1 uA frames
     - 1.25032, 9.99271 and 1.25033 uA
     - 1.25035, 9.98770 and 1.25035 uA
     -
     - range_change, extracted macro
   * - IDAC settling to 0.1% after RANGE_HI rises
     - 1 uA range to 8 uA range
     -
     - 159.7 us
     - within the 256 reset slots
     - bias, extracted bias and idac

At the end of the 256 slots after that change every gate line of the bias cell is within 0.012 of its 0.1% band
(bias bench, ss_cold).

Noise
~~~~~

The noise in the model is an estimate from ``.noise`` at the operating point, because ngspice's devices are silent
in transient. At 70 C, over the three corners:

.. list-table::
   :header-rows: 1

   * - noise
     - 1 uA range
     - 8 uA range
   * - current into the summing node at 100 Hz, DAC steered away
     - 15.5 fA/rtHz to 16.1 fA/rtHz
     - 42.5 fA/rtHz to 49.3 fA/rtHz
   * - the same, DAC steered into IN
     - 1.8 pA/rtHz
     - 25.5 pA/rtHz to 25.6 pA/rtHz
   * - OTA noise at VINT, 1 kHz up
     - 350 uV to 429 uV rms
     - 226 uV to 236 uV rms
   * - packet step at tt, for comparison
     - 147 mV
     - 150 mV

The packet step is the model's charge per packet over its C_F (1.2503 pC over 8.505 pF, and 9.993 pC over
66.53 pF). At zero input and 70 C the model counts 0.14 to 0.18 packets a frame in the 1 uA range and 0.025 to
0.035 in the 8 uA range.

Controller
~~~~~~~~~~

The controller's timing closes with a 5% derate at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V)
Liberty corners of sky130_fd_sc_hd, with 0.864 ns and 0.198 ns of worst slack, and it routes with no violation.
Its self-checking bench around the loop model reports no failure, its range-switching tests included, and its
reset test no unknown output. Its directed tests of range changes and of the range synchronizer pass with 8 and
with 256 reset slots.

Timing
------

A slot is one period of CLK. The decision that acts in a slot was made in the second half of the slot before.

.. list-table::
   :header-rows: 1

   * - time in the slot
     - event
   * - 0
     - rising edge: the controller samples PD, DAC_EN takes that decision for this slot, both chains reset
   * - 500 ns
     - falling edge: PD cleared, the race starts
   * - 685 ns to 896 ns
     - PD at full swing (decision time under Electrical characteristics)
   * - 1000 ns
     - next rising edge

A frame holds frame_len slots. count and count_valid change at the rising edge that ends the frame's last slot,
and count_valid is high for exactly one slot. The next frame starts on that slot. frame_len passes two flops per
bit and is taken only when two consecutive samples agree, so it can change at any time and a frame always has a
length that was set. A new length reaches the next frame start four rising edges after it was first sampled. A
length of 0 holds the counter idle, with no count_valid, and is read again at every rising edge.

rst_n clears the controller asynchronously, with RANGE_HI low. After its release, INT_RST is held for 256 slots
and frame 0 starts on the slot after INT_RST falls. rst_n must be released synchronously to CLK, no later than the
falling edge of a slot, because the controller has no reset synchronizer and the flow times rst_n as an input at
half a slot.

Range change
~~~~~~~~~~~~

``range`` passes the same synchronizer as frame_len. A new range is never applied within a frame. The controller
drops the frame in progress without count_valid, runs the reset sequence again, and changes RANGE_HI in its first
slot, while INT_RST is high. Frame 0 of the new range starts when INT_RST falls, 256 slots after RANGE_HI changed.
Edge 0 in the table is the first rising edge of CLK that samples the new level of ``range``.

.. list-table::
   :header-rows: 1

   * - rising edge
     - event
   * - 0
     - the new level is sampled; it must be sampled again at edge 1, or it is not taken
   * - 3
     - the synchronized range takes the new level
   * - 4
     - the frame in progress is dropped without count_valid, INT_RST rises, and DAC_EN is low from this slot on;
       a frame that ends at this edge is whole and is reported
   * - 5
     - RANGE_HI takes the new range
   * - 261
     - INT_RST falls and frame 0 of the new range starts; its first slot carries no packet
   * - 262
     - first slot of the new range that can carry a packet
   * - 261 + frame_len
     - count_valid with the count of frame 0 (10,261 slots after edge 0 at frame_len = 10,000)

INT_RST is therefore high for 257 slots, one before RANGE_HI moves and 256 after. A change that reaches the
synchronized range during this reset starts the count of 256 slots again from the next change of RANGE_HI. The
reset also clears the over_range flag carried from the frame before, so frame 0 of the new range is flagged only
by its own packets. Like frame 0 after rst_n, it starts with VINT at VCM and its count reads about 1.9 counts low.

When ``range`` is high at the release of rst_n, the synchronizer delivers it during the first reset. RANGE_HI then
rises at the sixth rising edge after the release, and frame 0 starts at the 262nd rather than the 257th.

Power by block
--------------

The supply currents of the bias cell, the idac and the OTA were read from the loop at rest in the model bench, and
the comparator's from the comparator bench, all at tt (1.8 V, 27 C) in each range. Their sum is 13.3 uW in the
1 uA range and 49.4 uW in the 8 uA range, against 13.3 uW and 49.4 uW for the extracted macro in the loop bench
while converting 500 nA and 4 uA.

.. list-table::
   :header-rows: 1

   * - block
     - 1 uA range, current
     - 1 uA range, power at 1.8 V
     - 8 uA range, current
     - 8 uA range, power at 1.8 V
   * - bias (reference, DAC units of both gate lines, legs, pedestal, VCASP), including the DAC current
     - 1.85 uA
     - 3.33 uW
     - 11.42 uA
     - 20.55 uW
   * - idac (cascode, steering pair, drivers), static
     - 0.3 nA
     - below 0.01 uW
     - 0.3 nA
     - below 0.01 uW
   * - integrator OTA
     - 4.36 uA
     - 7.85 uW
     - 14.88 uA
     - 26.78 uW
   * - two delay chains and the phase detector, racing every slot
     - 1.17 uA
     - 2.10 uW
     - 1.17 uA
     - 2.10 uW
   * - controller (typical Liberty, routed, run of commit 685d1db)
     -
     - 12.4 uW
     -
     - 12.4 uW

The powers are the currents times 1.8 V. The comparator bench does not depend on the range, and the model bench
read the same current in both ranges. The controller's power is one figure of the flow for both ranges.

Area and layout
---------------

The areas are the bounding boxes of the cells' GDS in the run, which the run's sign-off of each cell also reports.
The device counts are those of the schematics, which Netgen matched, and the wiring capacitance is what Magic
extracted. The controller's figures come from the final report of the flow bench.

.. list-table::
   :header-rows: 1

   * - cell
     - size
     - area
     - devices
     - wiring capacitance
     - view
   * - integrator
     - 306.75 x 213.10 um
     - 65,368 um2
     - 51
     - 4,798 fF
     - drawn in Magic, ABBA input pair and mirror load, C_F and the 56 pF bank of cap_mim_m3_1
   * - idac
     - 31.50 x 34.50 um
     - 1,087 um2
     - 15
     - 141 fF
     - drawn in Magic
   * - bias
     - 336.00 x 263.51 um
     - 88,539 um2
     - 175
     - 7,279 fF
     - drawn in Magic, reference diode, 25 DAC units, copy units and legs in one common-centroid array with
       dummies, and the high gate line of the 8 uA range in a row of its own
   * - delay_chain (two instances in the channel)
     - 23.25 x 16.03 um
     - 373 um2
     - 20
     - 59 fF
     - drawn in Magic
   * - phase_det
     - 41.60 x 11.68 um
     - 486 um2
     - 32
     - 67 fF
     - drawn in Magic, A half mirroring B half
   * - cuspa_channel
     - 470.00 x 545.00 um
     - 256,150 um2
     - 313
     - 12,750 fF
     - drawn in Magic from the cells above, their wiring and two supply rails (Channel macro, below)
   * - cuspa_ctrl
     - 128.69 x 128.69 um die
     - 16,560 um2 die holding 8,429 um2 of cells (929 instances, 211 of them tap cells and 138 flip-flops,
       besides 1,311 fill cells)
     -
     -
     - sky130_fd_sc_hd, stock OpenROAD flow

In the same run each drawn cell and the macro passed Magic's full DRC rules and the KLayout deck with no violation
and matched its schematic in Netgen. Antenna rules were not run, and density rules were not run on these cells. The
layouts are shown below (``make pictures``).

.. image:: integrator_layout.png
.. image:: idac_layout.png
.. image:: bias_layout.png
.. image:: delay_chain_layout.png
.. image:: phase_det_layout.png

Channel macro
-------------

The analog channel is delivered as one drawn macro, ``cuspa_channel``, of 470.00 x 545.00 um (256,150 um2). It
contains the cells above, with delay_chain placed twice, and the wiring between them. Two supply rails on metal5 run
up the left edge, along the top and down the upper part of the right edge, with VSS inside VDD. The controller is a
separate block from the flow, and the chip connects it to the macro's pins. Every pin lies on the macro's boundary:

.. list-table::
   :header-rows: 1

   * - pin
     - edge
     - layer
     - direction
   * - VDD, VSS
     - bottom, at the foot of each rail's left side
     - met5
     - supply
   * - IN, VCM, VINT
     - left
     - met2
     - analog
   * - IREF
     - left
     - met3
     - analog
   * - RANGE_HI
     - left
     - met4
     - input, from the controller
   * - DAC_EN, INT_RST
     - right
     - met3, met2
     - input, from the controller
   * - CLK
     - right
     - met3
     - input
   * - VREF
     - right
     - met2
     - analog
   * - VDUMP
     - right
     - met3
     - analog
   * - PD
     - right
     - met3
     - output, to the controller

In the run's extraction of the macro no capacitor joins IN, VINT or VREF to CLK, DAC_EN, PD or either chain output,
and the chip's wiring to the pins should keep the same separation. VREF enters on the right edge 18 um below CLK, so
its wire must be kept clear of CLK and PD there.

The extracted macro holds 331 MOS devices (one for each finger), 58 MIM capacitors and 4 resistors, the same count
of every device model as its six leaf instances in their own extractions of the run. Its wiring capacitance of
12,750 fF is 347 fF more than theirs together, and 116 fF of the difference lies on the nets that join two leaves
(34 fF on RANGE_HI and 32 fF on IN). ``make macro-contents`` makes the same comparison on a local build.

The macro's own configuration (``signoff/cuspa_channel.toml``) gave these results in the run:

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - DRC
     - no violation of Magic's full rules or of the KLayout deck
   * - LVS, the flattened macro against ``spice/cuspa_channel.spice`` over the leaves' schematics
     - 313 devices and 13 ports match
   * - LEF
     - 13 pins, 470 by 545 um, no metal outside a pin or an obstruction
   * - function row, loop bench on the extracted macro, 500 nA, one 200-slot frame from power-up
     - -0.002 count at tt, -0.021 at ss_cold and +0.002 at ff_hot (limit +-2 counts)
   * - planted fault, the OTA's bias riser landed on the IN track
     - caught by LVS

.. list-table::
   :header-rows: 1

   * - view
     - file
     - made by
   * - layout
     - ``build/layout/cuspa_channel.gds``, with the leaf cells
     - ``make layout``
   * - abstract
     - ``build/layout/cuspa_channel.lef``, pins and obstructions
     - ``make layout``
   * - pins for a chip netlist
     - ``rtl/cuspa_channel.v``
     - committed
   * - netlist
     - ``spice/cuspa_channel.spice`` over the leaves' netlists in ``build/netlist``
     - ``make netlists``
   * - controller layout
     - ``build/flow/results/sky130hd/cuspa_ctrl/base/6_final.gds``
     - ``make flow``

.. image:: cuspa_channel_layout.png

Photodiode and reference pins
-----------------------------

The photodiode is connected between IN (cathode) and VCM (anode) at zero bias, so its current leaves the summing
node. The channel is characterised with a photodiode of 20 pF junction capacitance, 1 GOhm shunt resistance and
30 pA of dark current. The dark current is converted with the photocurrent. A larger junction capacitance lowers
the integrator's feedback factor, which slows its loop, so that more of each packet's charge stays on the summing
node for the first slots after it. A lower shunt resistance turns the OTA's offset into an input current (1 mV across
1 GOhm is 1 pA). The wiring of IN must be kept short and shielded, because leakage into IN is converted as input
current. One count in a 10 ms frame is 125 pA in the 1 uA range and 1 nA in the 8 uA range, and the
specification's offset is 100 pA in both.

VCM sets the summing node and must be quiet within the loop's bandwidth, because the OTA's reference input takes it
directly. VDUMP must be held at VCM and be able to sink the DAC's current (1.25 uA or 10 uA), so that the DAC's
inner node does not move when the current is steered. VREF sets the level that VINT is balanced about. It sits 0.3 V
above VCM, which keeps VINT inside the OTA's swing of 0.55 V to 1.25 V. IREF sets the packet in both ranges, so its
accuracy is the converter's gain accuracy. The pin is the gate and drain of the reference diode, so it sits a fixed
gate-source voltage below VDD and moves with the supply, by 0.4 V from 1.6 V to 2.0 V. A sink with an output
resistance R adds 0.4 V / R to its 100 nA over that range, and the packet follows IREF. The specification's 0.3%
change of charge per packet from 1.6 V to 2.0 V therefore needs R far above 1.3 GOhm (0.4 V over 0.3% of 100 nA),
for example a cascoded sink. A sink of 1 GOhm adds 0.4 nA, 0.4% of the reference, and fails that row. In the 8 uA
range the packet itself rises by up to 0.194% over the supply range (ss_cold, supply bench, run of commit b6415cb),
and the sink's share adds to it, so the sink must stay above 3.8 GOhm there (0.4 V over the 0.106% of 100 nA that is
left). Every figure in this datasheet was taken with an ideal 100 nA sink whose compliance ends softly near VSS.

Loop model
----------

The loop model (``cuspa/model.py``) steps the channel slot by slot. Every charge below carries the sign of the
photocurrent, so a current that leaves the summing node raises VINT. The state of a channel is the charge
:math:`Q_F` on C_F, the charge :math:`q_S` still held on the photodiode and input capacitance, and DAC_EN of the
slot before. The voltages follow from it:

.. math::

   V_{INT} = V_{IN} + \frac{Q_F}{C_F}, \qquad
   V_{IN} = V_{CM} + V_{OS} - \frac{q_S}{C_{PD} + C_{IN}} - \frac{V_{INT} - V_{REF}}{A}

Within a slot of length T the input current is constant:

.. math::

   I = I_{PH} + I_0 + \frac{V_{IN} - V_{CM} - V_{OS}}{R_{SH}} - d\,\frac{Q_P}{T} + i_n

where :math:`d` is DAC_EN (0 or 1), :math:`I_0` the net zero-input current with VINT at VREF (pedestal, leakage and
the shunt current of the OTA's offset), and :math:`Q_P` the charge of one slot of a packet within a run. The OTA
moves the summing-node charge onto C_F with the integrator loop's time constant :math:`\tau = 1 / (2 \pi f_c)`:

.. math::

   \frac{dq_S}{dt} = I - \frac{q_S}{\tau}, \qquad \frac{dQ_F}{dt} = \frac{q_S}{\tau}

which is solved exactly over each part of the slot. For a time :math:`t` with :math:`m = 1 - e^{-t/\tau}`,

.. math::

   Q_F \leftarrow Q_F + q_S m + I (t - \tau m), \qquad q_S \leftarrow q_S (1 - m) + I \tau m

Every edge of DAC_EN adds the transition charge :math:`-Q_T` to :math:`q_S`. The race reads VINT at
:math:`t_R`, half the decision time after the falling edge, and the decision that acts in the next slot is

.. math::

   d_{k+1} = \left[ V_{INT}(t_R) + v_n > V_{REF} + V_{OFF} \right] \wedge \overline{\mathrm{INT\_RST}}

The noise terms are seeded Gaussian draws. :math:`i_n` has a variance of :math:`(S_I + d\,S_{DAC}) / (2T)`, from
the current-noise densities into the summing node, and :math:`v_n` has the OTA's rms noise at VINT. ngspice's
devices are silent in transient and it has no periodic noise analysis, so both come from ``.noise`` at the operating
point and are estimates. The current densities are read at 100 Hz, the frame rate, so that the flicker noise of the
mirrors is counted at its level there.

The parameters come from four block runs at the same corner, temperature, range and mismatch sample. The
capacitance run is made on the extracted macro and the other three on the extracted cells. In the 8 uA range the
block runs hold RANGE_HI high and scale their photocurrent by 8.

.. list-table::
   :header-rows: 1

   * - parameter
     - block run
   * - :math:`Q_P`, :math:`Q_T`
     - bias and idac into the integrator, packets of 1, 2 and 4 slots: :math:`Q_P` from the difference of the 4 and
       2 slot packets, and :math:`Q_T` as half of what the single packet holds beyond :math:`Q_P`
   * - :math:`I_0`, :math:`V_{OS}`, :math:`A`, :math:`\tau`, :math:`S_I`, :math:`S_{DAC}`, :math:`v_n`
     - the loop at rest with the photodiode, VINT held near VREF by a slow servo: the servo current, IN - VCM, two
       operating points either side of VREF, the loop gain's crossover, and ``.noise`` into IN and at VINT
   * - :math:`C_F`, :math:`C_{IN}`
     - the capacitors between IN and VINT in the extracted macro, and an AC current into the macro's summing node
       with the bank out; in the 8 uA range C_F adds the bank's capacitors to VINT and C_IN the bank's and the
       T-switch's wiring to every other net, both from the extracted macro
   * - :math:`V_{OFF}`, :math:`t_R`
     - the comparator bench: the offset search, and the decision time at VINT = VREF +- 10 mV

:math:`C_{PD}` = 20 pF and :math:`R_{SH}` = 1 GOhm are the photodiode's. A missing, repeated, truncated or
non-numeric figure of any block run stops the model bench. At tt the block runs give C_F = 8.505 pF and
C_IN = 0.214 pF in the 1 uA range, and C_F = 66.53 pF and C_IN = 0.738 pF in the 8 uA range.

The dynamic range is full scale (8,000 counts) over the rms count of free-running zero-input frames of 10 ms with
the mean taken off. They come from 8 chains, each starting at its own point below the threshold and its first
frame left out. A chain holds 13 frames in the 1 uA range (104 frames) and 100 frames in the 8 uA range (800
frames), because a pedestal of 20 pA gives the 8 uA range about one packet in 30 to 100 frames. A loop that counts
fewer than 5 packets in those frames has stopped, and its range reads 0 dB. The INL is the largest deviation of the
second 10 ms frame's count from the line through the counts at the lowest and highest current. In the 1 uA range
these are 200 pA, 1 nA, 5 nA and every 25 nA from 25 nA to 1 uA, and in the 8 uA range eight times each. The
model's gain error in the 8 uA range is the second frame's count plus residue against the nominal 10 pC packet.

Curves
------

The curves are drawn by ``tools/datasheet_plots.py`` (``make curves``) from the model bench's runs of the run named
under Electrical characteristics (commit 0a91865), each range beside the other.

.. image:: transfer.png
.. image:: transfer_high.png

Transfer curve and INL of the model at each corner, 10 ms frames, in the 1 uA and 8 uA ranges.

.. image:: zero_floor.png
.. image:: zero_floor_high.png

Zero-input counts at 70 C with their mean taken off, 104 frames at each corner in the 1 uA range and 800 in the
8 uA range.

.. image:: loop_gain.png
.. image:: loop_gain_high.png

Integrator loop gain and phase with the photodiode at IN and VINT at VREF, from the model's block run on the
extracted cells, in each range.

.. image:: packet.png
.. image:: packet_high.png

Packets of one, two and four slots at tt, from the model's block run on the extracted cells: VINT, the summing node
and the DAC current into IN, at 600 nA in the 1 uA range and 4.8 uA in the 8 uA range.
