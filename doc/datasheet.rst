Cuspa photocurrent-to-digital converter
=======================================

Cuspa converts a photodiode current of up to 1 uA into a 14-bit count every 10 ms (100 samples per second) on
SKY130. It is made for the fluorescence channel of an implantable neural recording chip, where the photodiode sees
a GCaMP calcium indicator. The photocurrent is integrated on an 8 pF feedback capacitor, and a cascoded PMOS
current DAC removes a packet of 1.25 pC (1.25 uA for one 1 us slot) in every slot in which a time-based comparator
finds the integrator output above its reference. The packets counted in a frame measure the charge that the
photodiode delivered. Full scale fills 80% of the slots, so 1 uA gives 8,000 counts and one count is 125 pA over a
10 ms frame.

.. code-block:: text

                VCM                       VREF
                 |                          |
    photodiode   |   +------ C_F ------+    |            CLK
    (20 pF) ---- IN -+-[integrator OTA]+-- VINT --[chain A]--+
                 |                               [chain B]--+--[phase_det]-- PD --+
                 +---- OUT [idac] DUMP --- VDUMP (= VCM)                          |
                         ^      ^                                                 v
                   IDAC  |      | DAC_EN <-------------------------- [controller, cuspa_ctrl]
    IREF 100 nA --[bias]-+- IBOTA, IPED to IN, VCASP        count[13:0], count_valid, over_range

Operation
---------

Each rising edge of CLK starts a slot. At that edge the controller samples PD and drives DAC_EN for the whole slot,
so the DAC steers one packet out of the summing node when PD was high. The same edge resets both delay chains. The
falling edge clears PD and starts the race. Chain A is starved by VINT and chain B by VREF, so chain A arrives
first when VINT is above VREF, and the phase detector holds that decision on PD until the next falling edge. The
race therefore reads VINT in the second half of the slot, and its decision acts at the next rising edge.

The integrator is never reset between frames. The charge left on C_F at a frame's end is carried into the next
frame, so no charge is lost and the error of each count is the difference of two residues. A pedestal of about
20 pA is drawn from the summing node, so the loop keeps counting at zero input (about 0.16 counts a frame).

After rst_n is released, INT_RST holds the integrator in reset for 256 slots while the bias settles, and frame 0
starts on the first slot after INT_RST falls. VINT starts that frame at VCM, 0.3 V below VREF, so the count of
frame 0 reads about 1.9 counts low. Above 1.25 uA every slot carries a packet, and over_range is set for a frame
that is full or holds a run of 32 packets, and for the frame after it.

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
     - range
   * - supply VDD
     - 1.6 V to 2.0 V
   * - temperature
     - 0 C to 70 C
   * - clock
     - 1 MHz, 50% duty, edges of a few nanoseconds
   * - photocurrent
     - 0 to 1 uA for the stated accuracy, counting up to 1.25 uA
   * - VCM and VDUMP
     - 0.6 V, characterised from sources of 1 kOhm (VCM) and 100 Ohm (VDUMP)
   * - VREF
     - 0.9 V, characterised from a source of 10 kOhm
   * - IREF
     - 100 nA from a sink with at least 0.1 V of compliance (the pin sits near VDD - 1.3 V at ss and 0 C)

Electrical characteristics
--------------------------

Every figure below comes from one run: ``.ci/run`` on a clean clone of commit 0b881ad on 2026-12-23, which runs
``signoff run`` on every configuration. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.6 V, 0 C, resistors and
capacitors high) and ff_hot (ff, 2.0 V, 70 C, resistors and capacitors low). "Extracted core" is the whole channel
with the integrator, idac and bias extracted from their layouts and the delay chains and phase detector simulated
from their schematics with estimated wire loads. "Model" is the loop model with its parameters from block runs on
the extracted cells at the same corner and temperature. The worst column is the worst corner, or the worst
mismatch sample where the row has a mismatch run.

.. list-table::
   :header-rows: 1

   * - characteristic
     - condition
     - tt
     - worst
     - limit
     - source
   * - resolution
     - 10 ms frame, frame_len = 10,000
     - 14 bits, 8,000 counts at 1 uA
     -
     -
     - design
   * - count plus residue minus ideal
     - 500 nA, one 200-slot frame from power-up
     - +0.026 count
     - +0.026 count (tt)
     - +-1 at tt, +-2
     - extracted core
   * - gain error
     - worst of 20, 60, 200, 500 and 900 nA, 200-slot frames read with the residue
     - 0.32%
     - 0.40% (ff_hot); 1.24% over 5 mismatch samples at tt
     - 2%
     - extracted core
   * - zero-input offset current
     - 70 C, photocurrent and dark current zero, untrimmed
     - 19.0 pA
     - 21.7 pA (ff_hot); 15.3 pA to 20.1 pA over 5 mismatch samples at tt
     - +-100 pA (stretch +-30 pA)
     - extracted core
   * - dynamic range
     - 70 C, 104 free-running zero-input 10 ms frames
     - 86.9 dB
     - 86.5 dB (ff_hot)
     - 78 dB (stretch 84 dB)
     - model
   * - zero-input floor
     - 70 C, rms after the mean is taken off
     - 0.36 count (45 pA)
     - 0.38 count (48 pA, ff_hot)
     -
     - model
   * - INL
     - 200 pA to 1 uA, end-point line, 10 ms frames
     - 0.017% FS
     - 0.020% FS (ss_cold)
     - 0.2% FS
     - model
   * - model against transistors
     - largest count difference, 30, 150, 400, 700 and 950 nA, 200-slot frames
     - 0 count
     - 1 count (ff_hot)
     - 1 count
     - model and extracted core
   * - change of charge per packet
     - 1.6 V to 2.0 V
     - 0.006%
     - 0.006% (tt)
     - 0.3%
     - extracted idac and bias
   * - charge per packet
     - a slot within a run
     - 1.2497 pC
     - 1.2496 pC (ss_cold)
     -
     - extracted core, model's block run
   * - charge per DAC_EN edge
     -
     - -0.057 fC
     - -0.072 fC (ff_hot)
     -
     - extracted core, model's block run
   * - integrator phase margin
     - photodiode at IN, worst of VINT 0.55, 0.9, 1.25 V and reset
     - 73.7 deg
     - 71.8 deg (ff_hot)
     - 55 deg
     - extracted integrator
   * - integrator crossover
     - VINT at VREF
     - 491 kHz
     - 472 kHz (ff_hot)
     -
     - extracted core, model's block run
   * - OTA dc gain
     - VINT at VREF
     - 87 dB
     - 84 dB (ff_hot)
     -
     - extracted integrator, model's block run
   * - comparator decision time
     - after the falling edge, VINT = VREF +- 10 mV
     - 251 ns
     - 370 ns (ss_cold)
     - 450 ns
     - schematic
   * - comparator offset
     - 10 mismatch samples at tt
     - -4.5 mV to +3.2 mV
     -
     - +-20 mV
     - schematic
   * - longest run of packets
     - 500 nA
     - 2
     - 2
     - 2
     - extracted core
   * - summing-node charge one slot after a run
     - 500 nA
     - 0.010 packet
     - 0.010 packet (ff_hot)
     - 0.1 packet
     - extracted core
   * - IDAC settling to 0.1%
     - after a 10 us supply ramp
     -
     - 139.9 us (ss_cold)
     - 256 us
     - extracted bias
   * - analog power
     - 1.8 V, 27 C, 1 MHz, converting 500 nA
     - 12.4 uW
     -
     - 30 uW
     - extracted core
   * - controller power
     - typical Liberty, 1 MHz, pd toggling once a slot
     - 11.9 uW
     -
     - reported
     - routed controller, OpenROAD

The noise in the model is an estimate from ``.noise`` at the operating point, because ngspice's devices are silent
in transient. At 70 C the current noise into the summing node reads 15.5 fA/rtHz to 16.1 fA/rtHz at 100 Hz with
the DAC steered away and 1.8 pA/rtHz with the DAC steered into it, and the OTA's noise at VINT from 1 kHz up reads
350 uV to 430 uV rms, against a packet step of 147 mV. The floor is the quantisation of a live loop at 0.16 counts
a frame. Run again with every noise term set to zero, the model gives the same 104 zero-input counts at each
corner.

The controller's timing closes with a 5% derate at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V)
Liberty corners of sky130_fd_sc_hd, with 0.844 ns and 0.192 ns of worst slack, and it routes with no violation.
Its self-checking bench around the loop model reports no failure, and its reset test no unknown output.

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
   * - 670 ns to 870 ns
     - PD at full swing (decision time under Electrical characteristics)
   * - 1000 ns
     - next rising edge

A frame holds frame_len slots. count and count_valid change at the rising edge that ends the frame's last slot,
and count_valid is high for exactly one slot. The next frame starts on that slot. frame_len passes two flops per
bit and is taken only when two consecutive samples agree, so it can change at any time and a frame always has a
length that was set. A new length reaches the next frame start four rising edges after it was first sampled. A
length of 0 holds the counter idle, with no count_valid, and is read again at every rising edge.

rst_n clears the controller asynchronously. After its release, INT_RST is held for 256 slots and frame 0 starts on
the slot after INT_RST falls. rst_n must be released synchronously to CLK, no later than the falling edge of a
slot, because the controller has no reset synchronizer and the flow times rst_n as an input at half a slot.

Power by block
--------------

The supply currents were read from the loop at rest in the model bench at tt (1.8 V, 27 C) in the same run, the
comparator's from its bench. The whole channel draws 12.4 uW while converting 500 nA (loop bench).

.. list-table::
   :header-rows: 1

   * - block
     - current
     - power at 1.8 V
   * - bias (reference, 25 DAC units, legs, pedestal, VCASP)
     - 1.55 uA
     - 2.79 uW
   * - idac (cascode, steering pair, drivers; the DAC current is the bias cell's)
     - 0.3 nA static
     - below 0.01 uW
   * - integrator OTA
     - 4.36 uA
     - 7.85 uW
   * - two delay chains and the phase detector, racing every slot
     - 0.97 uA
     - 1.75 uW
   * - controller (typical Liberty, routed)
     -
     - 11.9 uW

Area and layout
---------------

.. list-table::
   :header-rows: 1

   * - cell
     - area
     - view
   * - integrator
     - 17,624 um2
     - drawn in Magic, ABBA input pair and mirror load, C_F of cap_mim_m3_1
   * - idac
     - 529 um2
     - drawn in Magic
   * - bias
     - 16,810 um2
     - drawn in Magic, reference diode and 25 DAC units in one common-centroid array with dummies
   * - delay_chain (twice) and phase_det
     -
     - schematic with estimated wire loads
   * - cuspa_ctrl
     - 7,903 um2 of cells (836 instances, 133 flip-flops) in a 15,928 um2 die
     - sky130_fd_sc_hd, stock OpenROAD flow

Each drawn cell passes Magic's full DRC rules and the KLayout deck with no error and matches its schematic in
Netgen. The layouts are shown below (``make pictures``).

.. image:: integrator_layout.png
.. image:: idac_layout.png
.. image:: bias_layout.png

Photodiode and reference pins
-----------------------------

The photodiode is connected between IN (cathode) and VCM (anode) at zero bias, so its current leaves the summing
node. The channel is characterised with a photodiode of 20 pF junction capacitance, 1 GOhm shunt resistance and
30 pA of dark current. The dark current is converted with the photocurrent. A larger junction capacitance lowers
the integrator's feedback factor, which slows its loop, so that more of each packet's charge stays on the summing
node for the first slots after it. A lower shunt resistance turns the OTA's offset into an input current (1 mV across
1 GOhm is 1 pA). The wiring of IN must be kept short and shielded, because leakage into IN is converted as input
current (125 pA is one count in a 10 ms frame) and the specification's offset is 100 pA.

VCM sets the summing node and must be quiet within the loop's bandwidth, because the OTA's reference input takes it
directly. VDUMP must be held at VCM and be able to sink the DAC's 1.25 uA, so that the DAC's inner node does not
move when the current is steered. VREF sets the level that VINT is balanced about. It sits 0.3 V
above VCM, which keeps VINT inside the OTA's swing of 0.55 V to 1.25 V. IREF sets the packet, so its accuracy is
the converter's gain accuracy. The pin is the gate and drain of the reference diode, must be fed by a current sink
with at least 0.1 V of compliance, and sits near VDD - 1.3 V at ss and 0 C.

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

The parameters come from four block runs at the same corner, temperature and mismatch sample, on the extracted
integrator, idac and bias cells:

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
     - the capacitor between IN and VINT in the netlist, and an AC current into the channel's summing node
   * - :math:`V_{OFF}`, :math:`t_R`
     - the comparator bench: the offset search, and the decision time at VINT = VREF +- 10 mV

:math:`C_{PD}` = 20 pF and :math:`R_{SH}` = 1 GOhm are the photodiode's. A missing, repeated, truncated or
non-numeric figure of any block run stops the model bench.

The dynamic range is full scale (8,000 counts) over the rms count of 104 free-running zero-input frames of 10 ms
with the mean taken off. They come from 8 chains of 14 frames, each chain starting at its own point below the
threshold and its first frame left out. A loop that counts fewer than 5 packets in those frames has stopped, and its range reads 0 dB. The
INL is the largest deviation of the second 10 ms frame's count from the line through the counts at 200 pA and
1 uA, at 200 pA, 1 nA, 5 nA and every 25 nA from 25 nA to 1 uA.

Curves
------

The curves are drawn by ``tools/datasheet_plots.py`` (``make curves``) from the model bench's runs of the run named
under Electrical characteristics.

.. image:: transfer.png

Transfer curve and INL of the model at each corner, 10 ms frames.

.. image:: zero_floor.png

Zero-input counts at 70 C with their mean taken off, 104 frames at each corner.

.. image:: loop_gain.png

Integrator loop gain and phase with the photodiode at IN and VINT at VREF, extracted core.

.. image:: packet.png

Packets of one, two and four slots at tt, extracted core: VINT, the summing node and the DAC current into IN.
