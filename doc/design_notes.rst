Design notes
============

Every figure in these notes comes from ngspice, except those of the controller's logic, which come from Icarus.
Each note names the bench and the commit that its run used, and says whether the integrator, idac and bias cells
were simulated from their schematics or extracted from their layouts. The notes are in the order in which the
failures were met, so a later note can replace an earlier one.

Integrator reset margin
-----------------------
With a 3.2 pF Miller capacitor and no nulling resistor the phase margin in reset was 28 degrees, because the
feedback factor is 1 and the output drives about 21 pF. The Miller capacitor was raised to 6.5 pF with a 63 kOhm
res_high_po nulling resistor in series. That capacitor later made the normal-mode loop slow, and the
compensation is now switched with INT_RST (Normal-mode loop speed).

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
into account, and count plus residue reads within 0.011 count of ideal at every corner in that run. The note
Normal-mode loop speed gives the fix.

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
runs them as separate ngspice processes, one after another (Run cost).

Comparator offset from the detector pull-up
-------------------------------------------
The delay chain's 0.42/0.15 detector pull-up set its trip point at VDD minus the pfet threshold, and the threshold mismatch of so
short a device added to the comparator's offset. It is now 0.84/1.

Bias settling tail from the simulator
-------------------------------------
After the pedestal was rebuilt, the IDAC current of the bias bench reached 0.1% of its operating point 263 us
after the start of a 10 us supply ramp at tt, against 137 us at ss_cold and 145 us at ff_hot (bias bench at each
corner, commit 5bdb530, schematic). At tt it was within 0.15% after 150 us and then crept with a time constant near
150 us. No node of the circuit showed the cause. It came from the simulator: under trapezoidal integration at
default tolerances about 1 nA left the well of the idac cascode while every terminal voltage stood still. With
``method=gear`` the tail is gone and settling reads 139 us at tt (Bias bench integration method). Every bench
that starts from a supply ramp now runs with gear.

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

Normal-mode loop speed
----------------------
The first Miller capacitor (6.5 pF with 63 kOhm) was sized for reset, where the T-switch closes the loop with a
feedback factor of 1 and the output drives the photodiode. In normal mode the feedback factor is
C_F / (C_F + C_PD + C_IN), about 0.28, so the same capacitor left the crossover near 55 kHz and a packet moved from
the photodiode to C_F over several slots. In a scratch copy of the gain deck at 500 nA and tt (one ngspice process,
212 slots, schematic netlists of commit cae9c31) packets came in runs of four and six, and one slot after a run the
summing node still held 1.4 to 1.7 packets.

The Miller capacitor is now split. CCN (0.66 pF) stays in and sets the normal-mode crossover. CCR (5.7 pF) is
switched in by MCS while INT_RST is high, which keeps the reset case as it was. MCS sits on the comp side of CCR,
so while it is open CCR floats on VINT and comp sees only its junction. Its leakage and the charge it releases at
the end of reset go to comp, inside the OTA, and never reach the summing node. The output sink was shortened from
24/6 to 8/2 at the load's current density, so that its gate no longer loads comp, and the nulling resistor grew to
four 20 um parts (about 75 kOhm), which keeps the zero near the output pole in both modes. Parallel units became
single devices with ``nf``.

Stability bench (``signoff sim``, schematic of commit 4114ee6, and ``signoff run signoff/integrator.toml``,
extracted cell of commit 9a7b658):

.. list-table::
   :header-rows: 1

   * - corner
     - normal-mode crossover, slowest VINT
     - phase margin, worst VINT
     - phase margin in reset
   * - tt, schematic
     - 502 kHz
     - 75.6 deg
     - 88.0 deg
   * - ss_cold, schematic
     - 525 kHz
     - 77.4 deg
     - 93.9 deg
   * - ff_hot, schematic
     - 470 kHz
     - 73.8 deg
     - 80.4 deg
   * - tt, extracted
     - 478 kHz
     - 73.7 deg
     - 88.5 deg
   * - ss_cold, extracted
     - 497 kHz
     - 75.4 deg
     - 94.1 deg
   * - ff_hot, extracted
     - 450 kHz
     - 71.8 deg
     - 81.2 deg

Whole channel at 500 nA, scratch copy of the gain deck with the sign-off header (one ngspice process, 212 slots).
The charge is (C_F + C_PD + C_IN) times the change of IN from the boundary before a run of packets to the boundary
one slot after it ends, in packets. Runs and VINT are counted from 20 us on, after the preset.

.. list-table::
   :header-rows: 1

   * - run
     - count plus residue minus ideal
     - longest run
     - charge one slot after a run
     - VINT
     - CPU time of one thread
   * - tt, old cell (cae9c31)
     - +0.014
     - 6
     - up to 1.68
     - 0.731 to 1.038 V
     - 190 s
   * - tt, schematic (4114ee6)
     - +0.009
     - 3 (15 pairs, 15 triples)
     - -0.005
     - 0.718 to 1.045 V
     - 186 s
   * - ss_cold, schematic
     - +0.007
     - 3
     - -0.004
     - 0.730 to 1.021 V
     - 194 s
   * - ff_hot, schematic
     - +0.010
     - 3
     - -0.006
     - 0.700 to 1.036 V
     - 210 s
   * - tt, extracted (9a7b658)
     - +0.011
     - 4 (once)
     - -0.008
     - 0.706 to 1.049 V
     - 174 s
   * - ss_cold, extracted
     - +0.006
     - 4 (once)
     - -0.007
     - 0.689 to 1.020 V
     - 161 s
   * - ff_hot, extracted
     - +0.012
     - 4 (six times)
     - -0.010
     - 0.661 to 1.080 V
     - 168 s

The CPU times were taken with other jobs on the machine. On the same machine and load, ``signoff sim
signoff/cuspa.toml supply --corner tt`` took 15.8 to 16.8 s of user CPU on the cell of commit cae9c31.

Runs of packets at mid-scale
----------------------------
The summing node now settles within the slot, but at 500 nA packets still come in runs of two to four. A packet is a
current for the whole slot, so VINT falls by about 156 mV over the slot and not at its start. The race of the two
delay chains is decided within the first 100 to 200 ns after the rising edge, while the packet that started at the
same edge has removed only a small part of its charge. A run therefore lasts until VINT at the start of a slot lies
below the comparator's threshold. With VINT crossing the threshold up to one slot's rise (62.5 mV at 500 nA) above
it, a second packet always follows and a third follows for much of that range. At 200 nA the runs are pairs, with
one single packet in the frame (tt, schematic of commit 4114ee6), and a scratch integrator with a 1.1 MHz crossover
gave pairs only there. In the empty slots of these runs the decision went either way for VINT between 0.885 and
0.926 V at 150 ns into the slot, which gives the occasional run of four. Shorter runs need a comparator that decides
later in the slot or a packet that starts earlier, not a faster integrator.
The race was then moved to the second half of the slot (Race in the second half of the slot).

Integrator layout
-----------------
``layout/integrator.tcl`` places every device with Magic's sky130 generators in one row above the VDD and VSS
rails: the bias mirror, the input pair as ABBA, the mirror load as ABBA, the output sink, the switches with their
drivers, and the nulling resistor as four straight 20 um parts turned along the row and joined at their ends. Each
device has its own guard ring, the input pair's tied to the tail. A channel of metal2 tracks above the row carries
every signal net, and the ports are labelled on those tracks and rails at the left edge. The 18 MIM units lie in
two rows above the channel (C_F in columns 0 to 4, the reset C_C in columns 5 to 8, the normal-mode C_C at column
8 of the upper row). Their bottom plates form one metal3 sheet on VINT, and the top plates are joined on metal4.
The cell measures 17,624 um2 and carries 1,283 fF of wiring capacitance, of which 0.38 pF lies between IN and VINT
and adds to C_F (``signoff run signoff/integrator.toml``, commit 9a7b658). ``doc/integrator_layout.png`` is drawn
from the GDS by ``tools/layout_png.py`` (``make pictures``), as are the pictures of the bias and idac cells.

The nulling resistor was first drawn as the generator's snake of four parts, which Magic extracts as one resistor
of 76.2 um against the schematic's 80 um, and LVS failed on that length. Four straight parts wired in series
extract at their drawn length. The first DRC runs found metal1 spacing errors where the gate bar was thinner than
the generator's gate contacts, and minimum-area errors on the unused bottom contacts of the 0.15 um devices. The
gate bars now match the contacts' height, and the bottom contacts get a bar of the same size.

Integrator crossings
--------------------
The stability bench was run once on the extracted cell (``signoff sim`` of a scratch configuration, commit 9a7b658)
at the crossings of the specification's ranges.

.. list-table::
   :header-rows: 1

   * - crossing
     - normal-mode crossover, slowest VINT
     - phase margin, worst of all four cases
   * - ss, 1.6 V, 70 C
     - 448 kHz
     - 71.7 deg
   * - ff, 2.0 V, 0 C
     - 500 kHz
     - 75.2 deg
   * - ff, 1.6 V, 70 C
     - 433 kHz
     - 73.0 deg
   * - ss, res and cap low, 1.6 V, 0 C
     - 527 kHz
     - 72.4 deg
   * - ff, res and cap high, 2.0 V, 70 C
     - 424 kHz
     - 74.6 deg

Bias bench integration method
-----------------------------
The IDAC settling tail of the bias bench at tt (263 us to 0.1% in the sign-off run at commit a80b4f4) came from
the simulator. With trapezoidal integration at default tolerances a current of about 1 nA left the well of the
idac cascode while every terminal voltage stood still. With the pedestal and reference of the next note the same
deck still read 302 us at tt under trapezoidal integration, and 139 us with ``method=gear``. The bias and start-up
benches now run with gear. IDAC then reaches 0.1% of its operating point 138.6 us after the start of the supply
ramp at tt, 135.4 us at ss_cold and 144.4 us at ff_hot (``signoff sim`` of the bias bench, schematic).

Pedestal start-up
-----------------
The pedestal did not exist when the 256 reset slots ended. ``signoff sim`` of the bias bench read 0.4 pA at tt,
0.01 pA at ss_cold and 4.6 pA at ff_hot at 256 us, against a settled 17 to 21 pA. The ten 0.42/12 devices of the
stack had eight inner nodes with no path but the stack itself. The start-up boost lifts NPD by 0.45 V within a
microsecond, which coupled the inner nodes up to about 0.3 V and left each device with 0.1 V of gate drive, so
the stack drained its own charge at femtoamperes for hundreds of microseconds.

The pedestal now divides the 50 nA leg current twice by about 50, through single devices whose diode nodes carry
50 nA and 1 nA. Ten 1/4 diode units (NPD) set a 1/20 device near 1 nA, a 2/8 pmos pair turns it round (PPD), and
two 12.8/8 diode units (NPE) set the 1/20 output device at IPED. The output has no inner node, and the slowest
node is NPE, charged at 1 nA. A first version with four 2.5/4 units in the first divider read 28.2 pA at ff,
2.0 V and 0 C (bias bench, scratch configuration), because the threshold of a 1 um wide device moves against
that of a wider one from corner to corner. With the first divider's units as wide as its 1/20 device, the
pedestal stays between 16.2 pA (ss, 70 C) and 24.2 pA (ff, 0 C) at every process and temperature that was run.

+------------+------------------+------------------+-------------------------+------------------------+
| corner     | IPED at 27 C     | IPED at 70 C     | within 2 pA of settled  | error at 256 us        |
+============+==================+==================+=========================+========================+
| tt         | 19.7 pA          | 18.7 pA          | 105 us                  | below 0.001 pA         |
+------------+------------------+------------------+-------------------------+------------------------+
| ss_cold    | 17.6 pA (0 C)    | 16.2 pA          | 130 us                  | below 0.001 pA         |
+------------+------------------+------------------+-------------------------+------------------------+
| ff_hot     | 21.5 pA          | 21.5 pA          | 66 us                   | below 0.001 pA         |
+------------+------------------+------------------+-------------------------+------------------------+

The settled values come from the bias bench (schematic), the settling times from the same deck with the
pedestal current written out. While NPE rises during the first 100 us the output carries up to 38 pA the other way
(ff_hot), which the integrator's reset absorbs. At ss_cold and 1.6 V the new devices keep their drains far above
saturation: 0.70 V across the 1/20 divider (0.04 V needed), 0.6 V across the output (0.035 V) and 1.26 V across
the pmos output (0.04 V). The bias bench prints the pedestal and its distance from the settled value at 256 us.

The bench's ideal 100 nA source pulled the IREF pin to -0.46 V during the ramp. The benches now draw IREF through
the reference sink of the bench library, and the pin stays above -0.03 V.

Cost of the unit array
----------------------
Every channel bench will simulate the extracted bias cell, and Magic's extraction writes one device for every
finger and for every parallel device. On a test cell outside the project, two parallel 2/18 devices and one
two-finger device each came out as two devices, so sharing the series nodes of the unit stacks or drawing a
stack level as one many-finger device would not shorten an extracted run. The effect on the schematic was
counted with valgrind on the transient of the bias bench at tt (one thread, instructions, so the load of the
machine does not enter):

+---------------------------------------------------------+------------------------+----------------------+
| bias cell netlist                                       | devices in the array   | transient            |
+=========================================================+========================+======================+
| 33 units of three separate devices (as drawn)           | 99                     | 3.86e9 instructions  |
+---------------------------------------------------------+------------------------+----------------------+
| series nodes shared, devices separate                   | 99                     | 3.85e9               |
+---------------------------------------------------------+------------------------+----------------------+
| one device per stack level and function, nf units       | 24                     | 2.06e9               |
+---------------------------------------------------------+------------------------+----------------------+
| 29 units, dummies removed                               | 87                     | 3.56e9               |
+---------------------------------------------------------+------------------------+----------------------+

Shared series nodes save nothing, and the merged schematic halves only runs that no sign-off row uses. The units
therefore stay as separate stacks in the schematic and in the layout, each unit keeps its own position in the
common-centroid plan, and the dummies stay. The finger count was cut where matching does not depend on it. The
idac cascode is five 5 um fingers instead of 25 of 1 um, with the reference cascode one 2 um finger at the same
current density, which moved IDAC by 0.02%. With the pedestal of the previous note the extracted bias cell holds
129 devices (99 in the array) and the idac 19, against 144 and 39 that the first schematics would have given.

Note that ngspice's default compatibility mode picks the wrong model for a pfet_01v8 with nf above 1 at L = 18
(W = 4 with nf = 2 stops on a negative saturation velocity, and W = 50 with nf = 25 reads 27% below 25 units).
Under ``ngbehavior=hsa``, which the sign-off runs set, nf = 25 equals 25 units within 0.01%.

Drawn bias and idac cells
-------------------------
Both cells are drawn by Magic scripts (``layout/bias.tcl``, ``layout/idac.tcl``) from the kit's device
generators. The two scripts source the same short set of drawing primitives (rectangles, vias, tap strips, the
DRC report and the port labels) from ``layout/common/shapes.tcl``; moving them there left both GDS files
unchanged, shape for shape and label for label, in a KLayout XOR of the builds before and after.
``tools/layout_png.py`` draws ``doc/bias_layout.png`` and ``doc/idac_layout.png`` from the results. The bias array follows the schematic's plan: rows a to c, columns 1 to 11, each unit three 2/18 devices
stacked in one column with its series nodes on short metal1 bars. The reference units sit at a06 and c06, the
legs at b01 and b11, the dummies at the four corners, and every unit sees the same neighbours on two sides. The
gates of a row meet on two metal2 lines, and the unit drains reach metal2 buses between the rows, where an n-tap
strip also feeds the sources. The nmos row below holds the NBD mirror (IBOTA and VCASP sinks and the start-up
sense around the diode), the start-up boost and the two pedestal mirrors, each ratio laid out symmetrically about
its smaller device. The pedestal output device, whose drain is IPED, has its own p-tap ring. In the idac the
cascode's five fingers put their sources on a bus below and their drains (STEER) on a bus above, the out switch
sits in its own n-tap ring with OUT taken straight up to its pin, and no driver line crosses OUT.

+-------+------------+------------------+----------------------------------------------------+
| cell  | area       | wiring           | largest nets                                       |
+=======+============+==================+====================================================+
| bias  | 16,810 um2 | 2,065 fF         | IREF 582 fF, IDAC 85 fF, VCASP 48 fF, IPED 2.0 fF  |
+-------+------------+------------------+----------------------------------------------------+
| idac  | 529 um2    | 79 fF            | GOUT 10.7 fF, STEER 6.2 fF, OUT 1.0 fF             |
+-------+------------+------------------+----------------------------------------------------+

Each cell has its own configuration with one row on the extracted netlist, and both pass with zero DRC errors in
Magic's full rules and the KLayout deck and an LVS match:

+--------------------------------+-----------+-----------+-----------+-------------+
| row (extracted)                | tt        | ss_cold   | ff_hot    | limit       |
+================================+===========+===========+===========+=============+
| ``startup.settle_us``          | 143.5 us  | 139.8 us  | 149.6 us  | at most 256 |
+--------------------------------+-----------+-----------+-----------+-------------+
| ``packet.charge_change_pct``   | 0.0005%   | 0.0022%   | 0.0006%   | at most 0.3 |
+--------------------------------+-----------+-----------+-----------+-------------+

The start-up bench loads the bias cell with the idac's cascode and dump switch, the integrator's bias diode and a
held summing node. The packet bench feeds the idac from a 1.25 uA source with the bias cell's output resistance
and capacitance at IDAC (0.5 GOhm and 0.87 pF, measured on the extracted bias cell at all three corners), takes
VCASP from a copy of the bias cell's diode, holds OUT through 1 kOhm with the photodiode's 20 pF and DUMP through
1 kOhm, and integrates the charge at OUT over one packet of one slot and one of two. The charge of a transition
stays within 0.025 fC.

The planted layout fault in ``signoff/bias.toml`` starts each row's gate lines at the first DAC unit instead of
the first drawn unit, which leaves the leg unit b01 off IREF. LVS reports three pfet gates on a net of their own.

Supply bench integration method
-------------------------------
Run with the extracted bias and idac at the crossings below, the supply bench read a change of 0.46% (ss, 1.6 V,
70 C) and 0.90% (ff, 1.6 V, 70 C) against 0.02% on the schematics, with transition charges of several
femtocoulombs that changed sign from one supply to the next. Between packets the meter current swung by 3 uA each
way: trapezoidal integration rang on the idac's OUT node, about 1 fF of wiring behind the zero-volt meter. The
supply bench now runs with gear, which reads 0.006% at both crossings and takes less CPU than before. These
figures, and those of the crossings below, are the larger change from the packet's 1.8 V value, as the bench took
it then; it now takes the change from 1.6 V to 2.0 V, which is about twice that where the packet moves steadily.

Bias and idac crossings
-----------------------
The bias and supply benches were run once at each crossing from a scratch copy of the channel configuration, on
the schematics and with the bias and idac cells extracted (``signoff sim``, commit 1681b02). The pedestal is
printed at the corner's temperature and at 70 C, where the offset row holds it.

+-----------------------------+------------------------+----------------+--------------+--------------------------+
| crossing                    | ``bias.settle_us``     | IPED           | IPED, 70 C   | ``supply.charge_change`` |
|                             | schematic / extracted  |                |              | schematic / extracted    |
+=============================+========================+================+==============+==========================+
| ss, 1.6 V, 70 C             | 148.9 / 154.4 us       | 16.2 pA        | 16.2 pA      | 0.0018 / 0.0065%         |
+-----------------------------+------------------------+----------------+--------------+--------------------------+
| ff, 2.0 V, 0 C              | 131.4 / 135.9 us       | 24.2 pA        | 21.5 pA      | 0.011 / 0.014%           |
+-----------------------------+------------------------+----------------+--------------+--------------------------+
| ff, 1.6 V, 70 C             | 144.8 / 150.3 us       | 20.7 pA        | 20.7 pA      | 0.026 / 0.0059%          |
+-----------------------------+------------------------+----------------+--------------+--------------------------+
| ss, res and cap low, 1.6 V, | 135.4 / 139.8 us       | 17.6 pA        | 16.2 pA      | 0.0014 / 0.0046%         |
| 0 C                         |                        |                |              |                          |
+-----------------------------+------------------------+----------------+--------------+--------------------------+
| ff, res and cap high,       | 144.6 / 149.8 us       | 21.5 pA        | 21.5 pA      | 0.026 / 0.0058%          |
| 2.0 V, 70 C                 |                        |                |              |                          |
+-----------------------------+------------------------+----------------+--------------+--------------------------+

Every crossing keeps IDAC within 0.04% of 1.25 uA, the pedestal error at 256 us below 0.002 pA and the IREF pin
above -0.04 V. The two failures that these runs found, the pedestal at ff and 0 C and the supply bench's ringing,
are mended as described above, and the table shows the mended design.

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

In the 8 uA range that start was not enough. At ss_cold and 7.6 uA the agreement bench's frame started with IN
12.3 mV from VCM (CI run of commit c62c6f5), and the gain deck alone showed why (``signoff sim`` of a scratch
configuration at ss_cold, working tree of commit e029619): the reset compensation capacitor's open end sat at 0 V
in the operating point, and when INT_RST closed its switch at 1 ns it pulled the OTA's first stage down, so the
output sink turned off and VINT rose to 1.17 V. The OTA then slewed back under the reset compensation at about
13 mV/us, and IN was still 12.8 mV from VCM at 14 us, when the 13 reset slots of the 8 uA range end. The gain
deck now starts without ``.ic``: two bench-only elements of 1 kohm, on only for the first 0.4 us, tie VINT to IN
and the compensation capacitor's open end to the OTA's compensation node, so the operating point is the reset
state. In the same runs IN then sits -0.37 mV from VCM at 14 us at 7.6 uA and 0.78 mV at 240 nA, and the
agreement bench at ss_cold in the 8 uA range reads its five frames within 1 count of the model (``signoff sim``,
same tree). The offset deck runs only in the 1 uA range and keeps its ``.ic``.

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

With the loop made regular (Race in the second half of the slot) the same reading was repeated on the gain tables
of the sign-off run at commit 5dc74dc (extracted core): C_PD 2% high moves the error at 20 nA by -0.19% at tt,
-0.34% at ss_cold and -0.21% at ff_hot, and C_IN 0.3 pF high by -0.15%, -0.25% and -0.16%. At 500 nA both stay
within -0.015%. The residue share of the gain budget must carry these.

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

Race in the second half of the slot
-----------------------------------
The chains raced from the rising edge, so each decision read VINT within 150 to 370 ns of the DAC_EN edge that
started the slot's packet, while most of that packet was still to leave C_F. The race now runs from the falling
edge, and the controller samples PD at the next rising edge, so a decision near VREF reads VINT 670 ns to 880 ns
into the slot.

.. list-table::
   :header-rows: 1

   * - time in the slot
     - event
   * - 0
     - rising edge: the controller samples PD, DAC_EN takes that decision for this slot, the chains reset, PD holds
   * - 500 ns
     - falling edge: PD is cleared and the race starts
   * - by 950 ns
     - decision made and held at full swing on PD

No device was added. Each cell's clock buffer swapped the roles of its two stages. In the delay chain the first
(inverting) stage now drives the race switch, the reset pull-up and the regeneration switch, and the second stage
drives the detector pull-down. The first stage was doubled to 1.68/0.84 for that load, which cut its edge at
ss_cold from 0.53 ns to 0.42 ns (10% to 90%, with the bench's 2 ns clock edge). In the phase detector the
inverted clock gates the set and the clear, so the latch follows the arbiter while the clock is low and holds
while it is high. Its second clock stage had no load left and was removed, and the first stage was doubled so the
latch closes well ahead of the chains' reset. The detector keeper is gated by ``detb`` alone and works in either
phase: the detector output of a chain that never arrives (VINT at 0.55 V) stays below 1 mV through the race at
ff_hot, ss_cold and ss at 2.0 V.

Two races between the cells were checked in the comparator bench at every corner below. At the falling edge the
clear pulls PD low within 0.31 ns (ff_hot) to 0.77 ns (ss_cold), while the fastest chain A (VINT 1.25 V) arrives
after 59 ns at ff_hot, so the clear is always released by a win of A and never races it. At the rising edge the
latch closes 40 ps (ff_hot) to 190 ps (ss_cold) after CLK, and the chains' reset reaches the arbiter 1.27 ns to
3.6 ns after CLK.

The comparator bench (``signoff sim`` with ``--samples 0``, schematic, commit 7c25c1d) was run at the three
corners and at the crossings from a scratch configuration. The decision time is the worst of the twelve slots,
measured from the falling edge, and the reset time is measured from the rising edge.

.. list-table::
   :header-rows: 1

   * - corner
     - decision
     - chains reset
     - supply current
     - kick on VINT
   * - tt
     - 251 ns
     - 2.2 ns
     - 0.97 uA
     - 1.7 mV
   * - ss_cold
     - 370 ns
     - 3.6 ns
     - 0.84 uA
     - 1.6 mV
   * - ff_hot
     - 170 ns
     - 1.5 ns
     - 1.53 uA
     - 1.8 mV
   * - ss, 1.6 V, 70 C
     - 288 ns
     - 3.1 ns
     - 0.80 uA
     - 1.7 mV
   * - ff, 2.0 V, 0 C
     - 211 ns
     - 1.7 ns
     - 1.25 uA
     - 1.7 mV
   * - ff, 1.6 V, 70 C
     - 188 ns
     - 2.2 ns
     - 0.99 uA
     - 1.8 mV
   * - ss, res and cap low, 1.6 V, 0 C
     - 288 ns
     - 3.2 ns
     - 0.75 uA
     - 1.5 mV
   * - ff, res and cap high, 2.0 V, 70 C
     - 218 ns
     - 1.9 ns
     - 1.67 uA
     - 1.8 mV
   * - ss, res and cap high, 2.0 V, 0 C
     - 382 ns
     - 2.4 ns
     - 1.17 uA
     - 1.6 mV
   * - ss, res and cap high, 2.0 V, 70 C
     - 336 ns
     - 2.4 ns
     - 1.21 uA
     - 1.8 mV

Every race was decided the right way and PD held from the decision to the next falling edge at each of them.
The slowest decision is at ss with a 2.0 V supply and 0 C, not at ss_cold, and it still leaves 68 ns of the
450 ns budget, or 118 ns before the rising edge.
Over the ten mismatch samples at tt the offset lies between -4.5 mV and +3.2 mV.

Wrong decisions from the time step
----------------------------------
With the new timing the loop bench at tt (``signoff sim``, extracted integrator, idac and bias, cells of commit
e1c2328) still gave two runs of three packets at 500 nA, with 35 pairs and two single packets. In one empty slot
VINT rose from 0.909 V to 0.924 V during the race and the decision was no packet, while in a later slot it fell
from 0.911 V to 0.888 V and the decision was a packet. The same VINT, replayed from the run into the two chains
and the phase detector alone with a 1 ns step, gave the opposite decision in the first slot. A constant VINT in
that replay, run with the channel decks' settings (gear, ``xtrtol=7``, 50 ns largest step), decided wrongly at
VINT - VREF of -2, +3, +5 and +7 mV. The timing node falls slowly and almost linearly, so the step grows to its
largest value, both chains can arrive within one step, and the arbiter settles whichever way the Newton iteration
takes it.

The loop deck now limits its step to 20 ns. Run again at tt with a 20 ns and with a 10 ns largest step, the frame
held the same packet in every one of its 200 slots, 39 pairs and nothing else, and count plus residue moved by
0.0003 count from the 50 ns run. The window of 0.885 V to 0.926 V in which the earlier comparator's decisions went
either way (Runs of packets at mid-scale) is of the same size and was taken with the same 50 ns step. The 20 ns step writes 57,701 time points against 43,823 at 50 ns. The loop bench's time-out was
raised to 30 minutes for it. The gain and offset decks keep 50 ns, because their figures are count plus residue,
which holds the charge of every packet whichever slot it falls in.

The charge left on the summing node was read one slot after an isolated packet, and a frame of pairs may hold
none. It is now read one slot after each run of packets ends, from the boundary before the run, and the worst
run of the frame is the figure.

Loop bench at 500 nA (``signoff sim``, extracted integrator, idac and bias, schematic chains and phase detector,
commit f1340f0). VINT is given over the frame and from slot 10 on, after the rise from VCM that follows the
reset. The CPU time is that of the loop deck, with three runs at once and the supply figure at 27 s to 30 s.

.. list-table::
   :header-rows: 1

   * - corner
     - count plus residue minus ideal
     - longest run
     - charge left after a run
     - VINT, frame and from slot 10
     - analog power
     - CPU time
   * - tt
     - +0.026
     - 2 (39 pairs)
     - -0.010 packet
     - 0.564 to 0.957 V, 0.787 to 0.957 V
     - 12.4 uW
     - 611 s
   * - ss_cold
     - +0.021
     - 2 (39 pairs)
     - -0.007 packet
     - 0.579 to 0.973 V, 0.822 to 0.973 V
     - 10.5 uW
     - 560 s
   * - ff_hot
     - +0.024
     - 2 (39 pairs)
     - -0.010 packet
     - 0.552 to 1.000 V, 0.811 to 1.000 V
     - 15.3 uW
     - 625 s

The gain bench at tt (``signoff sim`` with ``--samples 0``, same cells and commit, 50 ns step) reads a gain error
of +0.32% at 20 nA, +0.13% at 60 nA, +0.06% at 200 nA, +0.04% at 500 nA and +0.03% at 900 nA. Its six ngspice
runs took 797 s of CPU with the supply figure at 30 s.

Frame length taken from the pins
--------------------------------
The counter loaded frame_len straight from its pins at each frame start, although the pins are asynchronous to
CLK. When the bits of a change straddle a frame-start edge, that frame took a mix of the old and the new length.
The controller test length_on_frame_start (Icarus, run against the controller of commit 76254c7) changes frame_len
on eight frame-start edges with the changing bits split 1 ns either side of the edge, and that controller ran
frames of 15, 4, 3, 8 and 14 slots, none of which had been set. frame_len now passes two flops per bit, and a
value is taken only when two consecutive samples agree. Every frame of the same test then has a length that was
set. A length now reaches frame starts four rising edges after it is first sampled, well inside the eight reset
slots of the settled-start controller, so frame 0 of the channel benches keeps the 200 slots set from time 0.

Loop-at-rest deck
-----------------
The first loop-at-rest deck of the model bench (tt, commit 76254c7, extracted core) read a loop gain of 0 dB at
every frequency and saved no noise. The current source that the noise analyses take as their input had an AC
magnitude of 1 A in its definition, so the AC analysis drove the summing node with 1 A and measured the source
instead of the loop. The deck's ``save`` line also kept only node voltages, and ngspice then saves no noise
vectors. The source now gets its AC magnitude only before the noise analyses, and the deck saves every vector.
The crossover then reads 491 kHz, a time constant of 324 ns, as the stability bench has it.

Slips that the INL row tolerates
--------------------------------
The planted circuit fault was sought among the idac's slips first, with the packet deck of the model bench
(commit 3130d52). Break-before-make steering drivers (a NAND pair in place of the NOR pair) leave a gap of about
30 ps, in which the steering node rises by 25 mV, and the charge per DAC_EN edge moved from -0.009 fC to +0.028 fC
on the schematic at tt. A regular-Vt dump switch in place of the lvt one, drawn into the layout too, holds the
steering node at 1.12 V in the dump state instead of 0.68 V and gives 3.3 fC per edge at tt and 3.8 fC at
ss_cold (extracted), and the model's INL then reads 0.097% and 0.099% of full scale, within the specification's
0.2%. At mid-scale the loop sends its packets in pairs, about 2,000 runs in a 10 ms frame against about 1,100 at
250 nA and at 1 uA, so the INL row needs about 7 fC per edge to fail. The planted fault therefore removes the
pedestal instead (a slip in the pedestal's pmos mirror), which stops the loop at zero input.

Integrator in the 8 uA range
----------------------------
RANGE_HI is buffered by two minimum inverters into ``hi_off`` and ``hi_on``, as INT_RST is. The bank is 35
cap_mim_m3_1 units of 28/28 (55.6 pF) with their top plates on VINT. Their bottom plates (``bank``) reach IN
through a T-switch of 2/0.5 devices like the reset one (MKO, MKI), whose middle node ``kmid`` is held at VCM by
MKM while the bank is out. Every bank switch therefore works near 0.6 V. The bank is switched only in reset, where
VINT, IN and ``bank`` all sit at VCM. In the 1 uA range the bottom plate floats and follows VINT, and MKI, with
no voltage across it, adds only its drain junction to IN.

The output stage stays class A. MBO2 adds 10.2 uA to the 3 uA of MBO, so the stage can source 8 uA of
photocurrent at VINT = 1.25 V with margin. Its gate is switched and its source is not, so no switch drop is taken
from the headroom. MHS (an nmos pass, since IBOTA sits near 0.5 V at ss and 1.6 V) connects the gate to IBOTA
while RANGE_HI is high, and MHU holds it at VDD otherwise. MO is unchanged and carries the 13.5 uA with outa
higher. A 10 um finger of the kit's pfet_01v8 at L = 2 carries only 2.72 times the current of a 2 um finger at tt
(2.65 at ss_cold, 2.82 at ff_hot), so MBO2 is 15 fingers of 10 um, about 41 units of the 2/2 diode.
The 42 fingers of 2 um that would match the diode exactly would extract as 42 devices and slow every channel run.

The feedback factor rises from about 0.28 to about 0.76, so MCH switches one more 20/20 unit (CCH, 0.82 pF) onto
``comp`` while RANGE_HI is high, which keeps the normal-mode crossover near 500 kHz. In reset both CCR and CCH
are in. The cell gains 11 MOS devices (27 in all), and 25 in the extracted netlist (64 in all).

Stability bench, extracted cell of commit cfa1cdc (``signoff sim signoff/cuspa.toml stability --at
range_hi=0,1``). The phase margin is the worst of VINT at 0.55, 0.9 and 1.25 V and of reset, and the crossover is
the slowest of the three normal-mode levels.

.. list-table::
   :header-rows: 1

   * - corner
     - range
     - phase margin
     - reset phase margin
     - normal-mode crossover
   * - tt
     - 1 uA
     - 71.3 deg
     - 87.7 deg
     - 465 kHz
   * - tt
     - 8 uA
     - 79.6 deg
     - 109.3 deg
     - 530 kHz
   * - ss_cold
     - 1 uA
     - 73.1 deg
     - 93.3 deg
     - 484 kHz
   * - ss_cold
     - 8 uA
     - 80.8 deg
     - 122.6 deg
     - 495 kHz
   * - ff_hot
     - 1 uA
     - 69.4 deg
     - 80.4 deg
     - 437 kHz
   * - ff_hot
     - 8 uA
     - 76.4 deg
     - 102.5 deg
     - 519 kHz

In the 1 uA range the margin is about 2.4 degrees below that of the previous layout, and the crossover about 3%
lower (73.7, 75.4 and 71.8 deg and 478, 497 and 450 kHz on the extracted cell of commit 6da7d35). VINT now also drives the bank's bottom plate
parasitic in series with the bank, the drain of MBO2 and longer tracks. The same bench at the crossings (extracted,
a scratch configuration with the crossings as corners) gave at least 69.3 deg in the 1 uA range and 70.7 deg in the
8 uA range, with normal-mode crossovers from 413 kHz to 575 kHz:

.. list-table::
   :header-rows: 1

   * - crossing
     - 1 uA range
     - 8 uA range
   * - ss, 1.6 V, 70 C
     - 69.3 deg, 435 kHz
     - 73.6 deg, 452 kHz
   * - ff, 2.0 V, 0 C
     - 72.8 deg, 487 kHz
     - 83.4 deg, 575 kHz
   * - ff, 1.6 V, 70 C
     - 70.7 deg, 421 kHz
     - 76.7 deg, 453 kHz
   * - ss, res and cap low, 1.6 V, 0 C
     - 69.9 deg, 511 kHz
     - 70.7 deg, 544 kHz
   * - ff, res and cap high, 2.0 V, 70 C
     - 72.4 deg, 413 kHz
     - 86.5 deg, 471 kHz

The output stage is exercised by ``benches/integrator_swing.sp``. After reset, the photocurrent alone (1 uA, or
8 uA in the 8 uA range) runs VINT up for five slots. Four packets against it, three packets alone and one more
against it then bring VINT down near 0.55 V, where it rests. Packets are 1.25 uA or 10 uA for a whole slot from a
bench source with 5 ns edges. The error of IN from VCM during a ramp is the ramp over the OTA's gain-bandwidth,
about 10 mV in the 1 uA range and 25 mV in the 8 uA range, and it is taken into account by the residue readout.
Extracted cell, commit cfa1cdc:

.. list-table::
   :header-rows: 1

   * - corner
     - range
     - VINT reached
     - IN - VCM, extremes
     - IN - VCM at the top, in pairs, at rest
   * - tt
     - 1 uA
     - 0.573 to 1.190 V
     - -11.7 to +14.0 mV
     - -11.0, +2.8, +0.04 mV
   * - tt
     - 8 uA
     - 0.575 to 1.252 V
     - -43.9 to +50.6 mV
     - -24.5, +7.0, +0.55 mV
   * - ss_cold
     - 1 uA
     - 0.582 to 1.126 V
     - -10.8 to +13.0 mV
     - -10.2, +2.6, +0.06 mV
   * - ss_cold
     - 8 uA
     - 0.581 to 1.219 V
     - -48.5 to +54.7 mV
     - -22.9, +6.5, -0.11 mV
   * - ff_hot
     - 1 uA
     - 0.568 to 1.266 V
     - -13.0 to +15.5 mV
     - -12.1, +3.1, +0.03 mV
   * - ff_hot
     - 8 uA
     - 0.571 to 1.326 V
     - -44.4 to +53.8 mV
     - -26.6, +8.3, +1.27 mV

An operating-point deck outside the project held VINT with a servo at ss_cold, 1.6 V, in the 8 uA range
(schematic). At VINT = 1.25 V with 8.5 uA drawn from it, MBO2 and MBO keep 280 mV and 260 mV above vdsat and MO
still carries 4.4 uA. At VINT = 0.55 V with 10.5 uA pushed into it, MO carries 23.6 uA with 368 mV above vdsat
and outa at 0.80 V.

The OTA draws 4.24 uA at tt in the 1 uA range and 14.44 uA in the 8 uA range (``integrator_dc`` bench,
extracted), 7.6 uW and 26.0 uW at 1.8 V. Its systematic offset rises from 0.11 mV to 0.91 mV at tt (1.58 mV at
ff_hot) because MO runs at a higher density than the load. Through the photodiode's 1 GOhm that is below 2 pA,
against a count of 1 nA in the 8 uA range.

With IN held at 0.6 V, RANGE_HI low, 70 C and gmin at 1e-15, the extracted integrator draws 0.48 pA from IN at
tt, ss and ff. Widening MKI from 2 um to 16 um on the schematic raised it by 1.49 pA, so MKI's own share is about
0.21 pA, within the 2 pA allowed for summing-node leakage.

A deck outside the project switched RANGE_HI under INT_RST and released the reset 10 us later (extracted, tt and
ss_cold). After the reset that joins the bank, VINT stays within 0.4 mV (tt) and 1.3 mV (ss_cold) of VCM from
1 us to 5 us after the release. After the reset that leaves the bank, it sits 0.8 mV (tt) and 2.7 mV (ss_cold)
further from VCM than after an ordinary reset, at most 22 fC or 1.7% of a 1 uA range packet, which the residue of
frame 0 reads.

The drawn cell puts the new devices at the end of the row and MBO2 beside MBO. Seven more metal2 tracks carry
RANGE_HI, ``hi_off``, ``hi_on``, ``kmid``, ``bank``, ``gho`` and ``comph``. The capacitor array gains a tenth
column with CCH in its lower row. The bank lies above it in four rows of nine sites (the last one empty), its
bottom plates on one metal3 sheet and its top plates joined on metal4 by bridges and a bar under the lowest row.
``bank`` and the bank's VINT go down to the channel on metal3 right of the array. The cell measures
306.8 by 213.1 um (65,368 um2) and carries 4,798 fF of wiring capacitance. Of that, 2,556 fF lies between VINT and
``bank`` and adds to the bank, 472 fF between ``bank`` and VSS, and 385 fF between IN and VINT, as before. With the
bank the extracted feedback capacitance of the 8 uA range is about 66.7 pF, so a packet moves VINT by about 150 mV.
``signoff run signoff/integrator.toml`` at commit cfa1cdc ended SIGNOFF PASS, with no DRC violation, an LVS match
of 51 devices and 8 ports, and the planted compensation fault caught at 27.8 deg (ff_hot).

Second range in the bias and idac cells
---------------------------------------
The 8 uA range adds 8.75 uA to the 1.25 uA of the 25 DAC units, on a gate line of its own (HG), so the main line
that also sets IBOTA, IPED and VCASP never carries the added gates. Six units of the main array (MCPY, at a04, a10,
b05, b09, c04 and c10, around the same centre as the DAC units) copy the reference as 300 nA. A cascode on VCASP
(MCASCPY) gives them the DAC drain voltage, and an nmos turnaround of 1:2 (MNCD and MNCS, 100/20 and 200/20 in
50 um units laid out S D S S D S) draws 600 nA from the high diode MHREF, a stack of three 24/18 devices at the
current density of the main units, cascoded by MCASH as the reference diode is by MCASREF. Four stacks of three
88.8/18 devices (MHDAC) on HG carry the 8.75 uA into IDAC, laid out A A D A A about the diode. The copy is always
on, so the main line sees the same load in both ranges.

RANGE_HI switches the range at the gate. When it is low, MNHSW opens the turnaround and MHOFF holds HG at VDD, so
the added units carry 0.24 pA at ff_hot. When it rises, MHOFF opens and MNHSW closes. The 600 nA diode alone would
need about 300 us to pull the 150 pF of HG off VDD, so the rising edge couples SUH high through CBOOSTH and
MBOOSTH (0.42/8) discharges HG until the current of the high leg MHLEG, mirrored through MHXD and MSENSEH, drains
SUH. The boost is long and weak on purpose. With a 0.42/1 boost HG overshot its operating point, and the added
stacks drew their channel charge from IDAC so fast that IDAC fell below VSS in a scratch run at tt (schematic).
The swing reached the main line through the DAC units' gate overlap, and with a 0.42/2 boost the main line still
peaked at 46 to 74 times its 0.1% band during a change to the 8 uA range (bias bench, extracted, commit bc9ceb9).

The idac cascode is now five 20 um fingers and the steering switches 4/0.35, so that 10 uA lifts IDAC by only
0.09 V and every stack holds at ss_cold and 1.6 V (operating point, schematic):

+------------------------------+----------------------+----------------------+
| vds - vdsat at ss_cold, 1.6 V| 1 uA range           | 8 uA range           |
+==============================+======================+======================+
| idac cascode                 | 490 mV               | 444 mV               |
+------------------------------+----------------------+----------------------+
| conducting steering switch   | -8 mV (linear)       | 20 mV                |
+------------------------------+----------------------+----------------------+
| main DAC unit, drain side    | 196 mV               | 107 mV               |
+------------------------------+----------------------+----------------------+
| added unit, drain side       | off                  | 115 mV               |
+------------------------------+----------------------+----------------------+

Single long units
-----------------
Each unit of the main array was to become one 2/54 device. The continuous models of the kit on this machine bin
pfet_01v8 and nfet_01v8 only up to L = 20.2 um (every MOS subcircuit of ``combined/continuous/models_fet.spice``
has an lmax of at most 20.2 um, except nfet_05v0_nvt at 25.25 um), and ngspice stops on a 2/54 pfet_01v8 with
"could not find a valid modelname". A single device within the bins keeps the unit's current only at a W/L near
0.037, which at L = 20 um is 0.74/20, a seventh of the area and about 2.7 times the threshold mismatch of the
stack. The units therefore stay stacks of three 2/18 devices, the added stacks are built the same way, and the
66 devices that single units would have saved are not saved.

Ratio of the 8 uA range
-----------------------
Two systematic errors were found and removed on the schematic. The model gives a 88.8 um device about 1.5% less
current per um of width than a 24 um one at the same bias, within 0.1% at every corner, so the added units are
drawn 88.8 um wide rather than 87.5 um. Without cascodes the turnaround's sink followed HG, which sits at 0.32 V
at ss_cold and 0.82 V at ff_hot, while its diode sat near 0.5 V, and the ratio moved by -2.1% to +3.5% from corner
to corner. Lvt cascodes on the shared gate (MNCDC, MNCSC) hold both drains near 0.11 V, and the ratio then stays
within 0.2% of 1:2 at the three corners.

The matching of the path was taken from 30 fixed-seed mismatch samples (seeds 1 to 30) of the operating point
at tt, on the schematic of commit 6a8a5fc, in a scratch deck. The figures are three sigma:

+-----------------------------------------------------------+-------------+
| current                                                   | 3 sigma     |
+===========================================================+=============+
| IDAC, 1 uA range                                          | 0.89%       |
+-----------------------------------------------------------+-------------+
| IDAC, 8 uA range                                          | 1.14%       |
+-----------------------------------------------------------+-------------+
| added 8.75 uA over the 25 main units (copy, turnaround,   | 0.94%, or   |
| high diode and added units)                               | 0.82% of    |
|                                                           | the 10 uA   |
+-----------------------------------------------------------+-------------+

Settling and range change
-------------------------
The bias bench judges every gate line (the main line at IREF, VCASP, the IBOTA and pedestal mirrors, and HG)
against the move that 0.1% more reference current gives it, which is 0.1% of the current that the line sets. It
prints the distance of each line in those bands at the end of the 256 reset slots, and a range change from the
settled bias, with RANGE_HI toggled through 1 kOhm in 10 ns and every line judged 256 us later. The gate lines
have time constants of 20.6 us (main) and 18.8 us (HG) at tt and 19.9 us and 18.2 us at ss_cold (small-signal,
schematic). Bias bench, extracted bias and idac, commit 590be6a:

+-----------------------------------------------+-----------+-----------+-----------+
| figure                                        | tt        | ss_cold   | ff_hot    |
+===============================================+===========+===========+===========+
| IDAC, 1 uA range                              | 1.2500 uA | 1.2500 uA | 1.2500 uA |
+-----------------------------------------------+-----------+-----------+-----------+
| IDAC, 8 uA range                              | 9.993 uA  | 9.988 uA  | 9.997 uA  |
+-----------------------------------------------+-----------+-----------+-----------+
| IDAC within 0.1% after the supply ramp, 1 uA  | 172.9 us  | 168.3 us  | 180.0 us  |
+-----------------------------------------------+-----------+-----------+-----------+
| the same, 8 uA range                          | 212.0 us  | 205.3 us  | 222.0 us  |
+-----------------------------------------------+-----------+-----------+-----------+
| worst line at 256 us, in 0.1% bands, 1 uA     | 0.085     | 0.052     | 0.149     |
+-----------------------------------------------+-----------+-----------+-----------+
| the same, 8 uA range                          | 0.162     | 0.107     | 0.270     |
+-----------------------------------------------+-----------+-----------+-----------+
| IDAC within 0.1% after a change to 8 uA       | 156.4 us  | 159.7 us  | 159.0 us  |
+-----------------------------------------------+-----------+-----------+-----------+
| main line at its peak during that change      | 8.9 bands | 5.3 bands | 14.0 bands|
+-----------------------------------------------+-----------+-----------+-----------+
| worst line 256 us after that change           | 0.010     | 0.012     | 0.041     |
+-----------------------------------------------+-----------+-----------+-----------+
| IDAC within 0.1% after a change to 1 uA       | 45.3 us   | 47.6 us   | 44.2 us   |
+-----------------------------------------------+-----------+-----------+-----------+
| main line at its peak during that change      | 6.1 bands | 6.8 bands | 5.9 bands |
+-----------------------------------------------+-----------+-----------+-----------+
| worst line 256 us after that change           | 0.012     | 0.006     | 0.042     |
+-----------------------------------------------+-----------+-----------+-----------+
| pedestal at 70 C (either range)               | 18.7 pA   | 16.2 pA   | 21.5 pA   |
+-----------------------------------------------+-----------+-----------+-----------+
| bias current beside the DAC, 1 uA / 8 uA      | 0.60 uA / | 0.60 uA / | 0.61 uA / |
|                                               | 1.42 uA   | 1.42 uA   | 1.43 uA   |
+-----------------------------------------------+-----------+-----------+-----------+

The main line moves during a change to the 8 uA range because IDAC swings while HG comes down. The six copy
units add 18% to the main line's gates, which lengthens the start-up in the 1 uA range from 138.6 us, 135.4 us
and 144.4 us (schematic, commit 6da7d35) to about 167 us, 163 us and 174 us on the schematic.

The bias bench was also run once at three crossings (extracted, commit 0efe1ac, scratch configuration). Every
line is within 0.33 of its band at the end of reset in either range, and a change to the 8 uA range settles IDAC
within 173 us. The 8 uA range's current moves more there, because the model's width effect between the 24 um
diode and the 88.8 um units is not the same at every corner (14.53 times the diode at ff, 1.6 V, 0 C against
14.58 at tt, operating point, schematic):

+-----------------------------------------------+------------------+------------------+------------------+
| crossing                                      | ss, 1.6 V, 70 C  | ff, 1.6 V, 0 C   | ff, 2.0 V, 0 C   |
+===============================================+==================+==================+==================+
| IDAC, 8 uA range                              | 10.015 uA        | 9.956 uA         | 9.972 uA         |
+-----------------------------------------------+------------------+------------------+------------------+
| IDAC within 0.1% after the ramp, 1 uA / 8 uA  | 185.8 / 226.6 us | 164.4 / 202.2 us | 163.6 / 201.7 us |
+-----------------------------------------------+------------------+------------------+------------------+
| pedestal at the crossing                      | 16.2 pA          | 23.1 pA          | 24.2 pA          |
+-----------------------------------------------+------------------+------------------+------------------+

Packet and supply
-----------------
The packet bench feeds the idac with 10 uA in the 8 uA range, with 1/19 of the 1 uA range's output resistance and
0.19 pF more at IDAC, as the bias schematic gives them. Extracted idac, commit c1b28a2:

+---------------------------------------------+-------------------+-------------------+-------------------+
| figure                                      | tt                | ss_cold           | ff_hot            |
+=============================================+===================+===================+===================+
| change of charge per packet, 1.6 to 2.0 V,  | 0.0013%           | 0.0095%           | 0.0023%           |
| 1 uA range                                  |                   |                   |                   |
+---------------------------------------------+-------------------+-------------------+-------------------+
| the same, 8 uA range                        | 0.0011%           | 0.0019%           | 0.0010%           |
+---------------------------------------------+-------------------+-------------------+-------------------+
| charge per transition, 1 uA range           | 0.021, 0.027 fC   | 0.060, -0.002 fC  | 0.034, 0.057 fC   |
+---------------------------------------------+-------------------+-------------------+-------------------+
| the same, 8 uA range                        | -0.084, -0.035 fC | -0.145, -0.004 fC | -0.135, -0.083 fC |
+---------------------------------------------+-------------------+-------------------+-------------------+

The supply bench reads 0.012%, 0.007% and 0.020% in the 1 uA range and 0.064%, 0.090% and 0.047% in the 8 uA range
(extracted bias and idac, commit bc9ceb9), as the larger change from the packet's 1.8 V value, which the bench then
took. Its transitions in the 8 uA range (4 to 9.6 fC) are not the idac's: the integrator in that deck still has only
its 8 pF, so a 10 pC packet throws VINT by 1.25 V. The figures of that range hold only once the integrator with its
56 pF bank is in the deck.

Drawn bias cell with the second range
-------------------------------------
``layout/bias.tcl`` draws the main array in 13 columns with a third bus above each row for the copy units'
drains, and below the nmos row of the first cell the high line: its fifteen pmos devices in one row with a tap
column between every two of them (an 88.8 um device is too tall for taps above and below alone), the small pmos
devices above the diode stack, the turnaround with its cascodes, and the switch and boost row. The cell passes
Magic's full DRC and the KLayout deck with no error and matches its schematic. It measures 88,539 um2, against
16,810 um2 before, and the high row alone about 29,000 um2, about the area of the integrator's 56 pF bank that
may lie above it. The extracted cell holds 178 MOS devices (173 in the schematic, since the turnaround is drawn
in units). The channel's schematics then hold 274 MOS devices and its extracted core 306, against a budget of
300 that counted on the 66 devices of single units. The idac measures 1,087 um2.

Decisions lost at the clock edges
---------------------------------
The review's case of 1.3 uA from reset was run again on the gain deck at tt (settled start, 8 reset slots, extracted
integrator, idac and bias of commit 6da7d35, schematic chains and phase detector), with PD saved. With a 50 ns and a
20 ns largest step the frame lost 2 and 6 decisions, and with 5 ns none: count 195, 187 and 197. In each lost slot
the solver ran a step of about 19 ns into the rising edge, and PD fell from VDD to 0 within the next 0.3 ns while
CLK was still below 0.25 V, before any gate of the phase detector had switched. The comparator alone (its bench at
ff_hot with VINT held at 0.91 V to VDD) holds PD through the rising edge at every level with a 0.05 ns step and
with the channel decks' 20 ns and 50 ns steps, so the latch is sound and the step control was at fault.

A breakpoint 5 ns before each clock edge stops the solver from running a large step into an edge. On the gain deck
at 50 ns it gives count 197 and count plus residue 210.247 against 197 and 210.245 with 5 ns (commit 6da7d35), and
197 and 210.298 against 197 and 210.299 on the cells of commit 112779a. A breakpoint before the rising edge alone is
not enough there (194), because a win by chain A within tens of nanoseconds of the falling edge is also missed. At
500 nA both settings read 80 counts, as the 5 ns run does.

The loop and range-change decks keep their 20 ns step, and their clocks now have the breakpoint before both edges
too. Until this change those two clocks had a point 5 ns before the first rising edge only: the source repeats from
0.5 us, so a point before 0.5 us never recurs, and the solver again ran steps of about 19 ns into every rising
edge. In the clean-clone CI run of commit e029619 the loop bench's longest run of packets read 3 at tt and 4 at
ff_hot. Its table at tt, rerun with PD and the phase detector's inner nets saved, shows the cause: in the 0.3 ns
step after a 19 ns step, with CLK still at 0.22 V and both chains high, the arbiter latch and the hold latch both
flipped, and a decision 85 mV above VREF was lost. With a breakpoint 5 ns before the rising edge only, ff_hot read
a longest run of 2 and tt still 3, from one race 8 mV above VREF; with ``xtrtol=1`` in place of 7 tt read 3 and
the run took twice the CPU. With a breakpoint before both edges the deck reads a longest run of 2 at tt, ss_cold and
ff_hot, with count 78 and count plus residue within 0.011 count of the CI run's at each corner, and the same CPU
(244 s to 285 s of user CPU; the loop decks of that CI run rerun by hand with ngspice, extracted core, other runs on
the machine, machine figure 25.0 s before that CI run).
The comparator bench now also races VINT at 1.5 V and at VDD, and holds PD through the rising edge there at tt,
ss_cold and ff_hot.

Single-device DAC units
-----------------------
The plan has each unit of the bias array as one W=2 L=54 device. The combined continuous models, which the
sign-off's simulation header includes, end at a gate length of 20.2 um (``lmax`` of every bin of pfet_01v8), and
ngspice stops on the longer device with no valid model. The kit's own pm3 model files under ``libs.ref`` do bin
pfet_01v8 up to 100 um, but the sign-off chooses the model set, so the limit stands as a tool item.
A single device that fits the bins would be a third of the area and worsen the 2:25 ratio about 2.7 times, so the
units stay stacks of three and the 66 devices are not saved. The channel holds 274 MOS devices on its schematics
and 306 in the extracted netlist, where Magic writes one device for each finger, against the plan's 300.

C_IN in the 8 uA range
----------------------
The C_IN deck first ran in the 8 uA range with the bank joined, and read -79 pF at tt (commit 9ba0297). The bank's
T-switch has a few kilohms in series with 56 pF, and at 20 kHz the OTA's gain is large and nearly imaginary, so the
switch turns it into tens of picofarads of false capacitance at IN. The deck measures C_IN with the bank out in
either range. For the 8 uA range it adds the bank's capacitors to VINT to the C_F that it prints, and the
capacitors from the bank's net and the T-switch's middle net to every other net to the C_IN that it prints, both
read from the extracted netlist. At tt that adds 0.521 pF of wiring to the measured 0.206 pF (C_IN 0.728 pF,
C_F 66.5 pF; the C_IN deck on the extracted core of commit e029619). A schematic has no such wiring and adds none.

Block decks' operating point in the 1 uA range
----------------------------------------------
In the CI run of commit c62c6f5 the loop-at-rest deck (reltol 1e-7) and the packet deck (reltol 1e-5) lost their
operating point at ss_cold in the 1 uA range, with gmin and source stepping both failing, and the model bench read
a zero-input current of -9,000 pA and a packet run from VINT 0.006 V. Both decks had converged before the bias
cell gained its range switches. The loop-at-rest deck now keeps reltol at its default, where its figures at tt read
the same to four digits as at 1e-5, and the packet deck runs at 3e-5, where the packet at ss_cold reads 1.250333 pC
as at 1e-4. The same run read the 8 uA range's zero-input current through the servo with the 1 uA range's gain, a
factor of 8 low (3 pA against 24 pA), and the deck now takes the servo gain of its range.

The whole model bench and the agreement bench were then run with ``signoff sim`` at commit 7a2984c. Every model row
of both ranges is met at every corner, and the model agrees with the transistors within 1 count, except the 8 uA
range at ss_cold, where the frame starts with IN 12.3 mV from VCM and the readout refuses it.

Range change
------------
The range-change bench (``benches/range_change.sp``) starts settled in the 1 uA range, converts a 100-cycle frame
at 500 nA, raises the range pin, converts a frame at 4 uA in the 8 uA range, and returns. Each change drops the frame
that has just begun and runs the 256 reset slots again. Its tables from the CI run of commit c62c6f5, read again
after the sign of the dump current was corrected, give count plus residue within 0.0012, -0.28 and 0.0017 count of
ideal at tt and -0.0085, -0.69 and -0.0085 at ss_cold, and the DAC current at each frame 0 within 0.001% of its
value later in the frame (1.2503 uA and 9.993 uA at tt, 9.988 uA at ss_cold). The frames of the 8 uA range read a
quarter to two thirds of a count low at every corner, in the loop bench too (-0.26, -0.66 and -0.19 count), which
the packet's 0.1% error does not explain. It is within both function rows, and its cause is not found yet. One
lead is the readout's step calibration in that range. In run F the loop bench on the macro calibrates a packet
step of 183 mV, 246 mV and 194 mV at tt, ss_cold and ff_hot in the 8 uA range (54.6, 40.6 and 51.6 pF), against a
nominal 156 mV and the loop model's 66.5 pF, and 161 mV to 267 mV at the crossings. The 1 uA range calibrates 147,
131 and 165 mV (8.5, 9.5 and 7.6 pF), which follows the capacitor corners, whereas at ss_cold, where the
capacitors are high, the 8 uA range calibrates its smallest C_F.

Crossings of the 8 uA range
---------------------------
The bias bench and the range-change bench were run once at the five crossings of the specification's ranges, from a
scratch configuration with the crossings as its corners and the bias, idac and integrator cells extracted
(``signoff sim``, working tree of commit e029619 with the clock breakpoint before the rising edge of the note
Decisions lost at the clock edges, before the one before the falling edge and before the 8 uA range's C_IN gained
the bank's wiring). The stability bench ran at the same crossings in both ranges earlier (Integrator in the 8 uA
range). The bias bench in the 8 uA range starts there from the supply ramp and then changes to the 1 uA range; in
the 1 uA range it changes to the 8 uA range. Every gate line is given at the end of the 256 reset slots in units of
its 0.1% band, so 1 is the band's edge.

.. list-table::
   :header-rows: 1

   * - crossing
     - IDAC, 8 uA range
     - IDAC within 0.1% after the ramp, 8 uA range
     - worst line at the end of reset, 8 uA range
     - IDAC within 0.1% after a change to the 8 uA / 1 uA range
     - range change: 1 uA, 8 uA, 1 uA frame against ideal
     - IDAC at frame 0 from its later value, worst
   * - ss, 1.6 V, 70 C
     - 10.015 uA
     - 226.3 us
     - 0.33 band
     - 174.9 / 43.0 us
     - 0.0004, -0.710, 0.0002 count
     - 0.0022%
   * - ff, 2.0 V, 0 C
     - 9.972 uA
     - 202.0 us
     - 0.09 band
     - 142.1 / 47.0 us
     - 0.0014, -0.101, 0.0011 count
     - 0.0004%
   * - ff, 1.6 V, 70 C
     - 9.983 uA
     - 222.5 us
     - 0.28 band
     - 169.6 / 46.0 us
     - 0.0019, -0.466, 0.0017 count
     - 0.0016%
   * - ss, res and cap low, 1.6 V, 0 C
     - 9.988 uA
     - 204.8 us
     - 0.11 band
     - 163.3 / 47.6 us
     - -0.0067, -0.530, -0.0054 count
     - 0.0011%
   * - ff, res and cap high, 2.0 V, 70 C
     - 9.997 uA
     - 222.7 us
     - 0.28 band
     - 154.4 / 44.2 us
     - 0.0015, -0.224, 0.0013 count
     - 0.0008%

Every crossing meets the range-change rows (count plus residue within 2 counts, every gate line within 0.1% at
frame 0), and IDAC settles within the 256 reset slots in either range and after either change. The frame of the
8 uA range again reads low, by 0.10 to 0.71 count. The range-change runs took 515 s to 646 s of user CPU each, five
at a time, with the machine figure at 25.0 s before that day's CI run.

Planted fault of the range
--------------------------
Two slips tried earlier were not caught: the range compensation switch on the wrong phase of RANGE_HI (phase margin
55.7 deg at ff_hot, still above the row) and the bank's middle switch on the wrong phase judged by the phase margin,
which rises. The planted fault is now that second slip judged where it does harm: the T-switch's middle device MKM
takes its gate from hi_on instead of hi_off, in the schematic and the layout alike, so in the 8 uA range the summing
node sees VCM through MKI and MKM in series. The model bench in the 8 uA range at tt, on the patched tree with the
extracted integrator, read a gain error of 43.7% against the row's 2% and a zero-input current of 70 nA
(``signoff sim``, working tree of commit e029619), and the sign-off's fault check names ``gain_error_high``.

Drawn delay chain and phase detector
------------------------------------
Both leaf cells of the comparator are drawn by short Magic scripts on the shared primitives, and each passes its own
configuration (``signoff run signoff/delay_chain.toml`` and ``signoff/phase_det.toml``, SIGNOFF PASS, commits
f83931d and a3ea467, machine figure 23.3 s to 25.9 s). Their schematics lose the estimated wire loads.

The chain puts the starving device, the reset switch and the 7 x 7 um timing capacitor side by side in its bottom
row, with VCTRL entering at the left edge beside the starving device's gate and a VSS strip between it and the
clock buffer above. Its timing node carries about 12 fF of wiring, 4.9 fF of it inside the kit's MIM generator
itself, so the extracted chain arrives 12% to 15% later than the schematic (270.3, 395.5 and 184.8 ns at tt,
ss_cold and ff_hot against 239.8, 354.6 and 161.3 ns). The kit's SRAM macros hold a cell named delay_chain on
Magic's search path, so the script draws under another name and renames the cell before writing the GDS.

The phase detector is one row of pfet-over-nfet columns with the A half the mirror of the B half. The arbiter's
two outputs must cross at the axis, so one turns on metal3 and the other bridges it on metal4 for about 2 um. Their
tracks were spaced one track apart, which cut their coupling from 3.7 fF to 2.3 fF. The arbiter bench reads 0, 0.57
and 0 ns at tt, ss_cold and ff_hot, where PD is already at full swing when the later arrival comes at tt and ff_hot.

With both cells extracted in the channel, the comparator bench decides in 396 ns at ss_cold against 370 ns on the
schematics, and its offset over the ten mismatch samples at tt lies between -6.3 and +10.4 mV (``signoff sim``,
working tree of the merge). The loop bench at tt reads -0.003 count at 500 nA and -0.26 count at 4 uA, with a
longest run of 2.

Channel macro
-------------
``layout/cuspa_channel.tcl`` places the five leaf cells from their GDS files by their own origins and draws every
net between them from coordinates. The bias cell sits at the bottom, the integrator above it, and the idac in the
channel between them, directly over the bias cell's IDAC trunk, so the DAC's unit current runs about 8 um of wire.
The comparator sits to the right of the integrator, at the height of its track channel. The integrator's port
tracks run across its whole width, so each net leaves it at the end nearer its destination: IN, VCM and VINT go to
the pins on the left edge, IBOTA and RANGE_HI come up from the bias cell's left side, and IN, VINT and INT_RST also
leave at the right end toward the idac and the comparator. The macro is 470 x 545 um (256,150 um2), and Magic's full
rules, the KLayout deck and LVS of the flattened macro against ``spice/cuspa_channel.spice`` pass
(run F, the clean-clone CI run of commit 0a91865). Its extraction holds exactly the devices of the leaves' own
extractions (331 MOS devices, 58 MIM capacitors and 4 resistors), and the wiring between the leaves adds the
capacitance below (``make macro-contents`` on the same layout).

.. list-table::
   :header-rows: 1

   * - net
     - in the leaves
     - in the macro
     - wiring
   * - IN
     - 458.3 fF
     - 490.7 fF
     - 32.4 fF
   * - VINT
     - 3,545.2 fF
     - 3,553.0 fF
     - 7.7 fF
   * - arrival_a, arrival_b
     - 2.49 fF each
     - 3.35 fF each
     - 0.86 fF each
   * - CLK
     - 5.1 fF
     - 19.0 fF
     - 13.9 fF
   * - IDAC
     - 246.9 fF
     - 248.4 fF
     - 1.4 fF
   * - VCASP
     - 74.1 fF
     - 87.3 fF
     - 13.2 fF
   * - IBOTA
     - 87.7 fF
     - 99.7 fF
     - 11.9 fF
   * - RANGE_HI
     - 74.7 fF
     - 108.7 fF
     - 34.0 fF

The two chains are one cell, chain B the mirror image of chain A about the detector's axis, and the detector is
turned upside down so that its CLK and PD pins face the clock line above the comparator. Every wire on one side
of the axis is drawn once in a loop over both sides, so the arrival nets match: each carries 3.354 fF in the
extracted macro, of which 0.86 fF is the wire between the chain's output and the detector's input.

Sensitive nets are kept apart from the switching ones by where each enters its cell:

* VINT reaches chain A's control input from the left at the bottom of the chain, and VREF reaches chain B's from
  the right edge at the same height. CLK runs on metal3 above the comparator and drops into both chains' clock
  inputs at their outer ends from above, so no clock wire passes the control inputs.
* The chain outputs run only in the two gaps between the chains and the detector.
* The IN trunk runs under the integrator from the pedestal riser to the integrator's right end and takes the idac
  output from above. DAC_EN leaves the idac downward and runs along the top of the bias cell to the right edge, 43 um
  below the trunk.
* The supplies are two open rings on metal5 along the left, top and upper right sides, VSS inside VDD so that
  they never cross. The integrator and the bias cell
  are fed from the left side, the idac and the comparator from the right side, so the comparator's switching
  current does not flow in the integrator's rails.

In the extracted macro no capacitor joins IN, VINT or VREF to CLK, DAC_EN, either arrival net or PD. The largest
remaining couplings of the sensitive nets are VINT to RANGE_HI (16.7 fF, 15.6 fF of it inside the integrator cell,
and RANGE_HI moves only in reset), IN to IREF (2.0 fF, where the pedestal riser crosses the IREF line) and IN to
VDUMP (0.85 fF, where the dump line runs beside the IN trunk). The wiring adds 32 fF to IN against the 25 fF that
the schematic estimated, and C_IN at tt moves from 0.206 pF to 0.214 pF.

On the macro extracted as one cell the loop bench reads -0.0023, -0.021 and +0.002 count at tt, ss_cold and
ff_hot in run F, against -0.0031, -0.023 and +0.0016 count on the five cells extracted apart in the CI run of
commit 59b5502. The worst gain error moved from 0.34% to 0.33% at tt, from 0.44% to 0.40% at ff_hot and from
1.39% to 1.24% over the five mismatch samples, and the offset at tt stayed at 19.8 pA.

Two faults of the first cut were found by the macro's own checks. Magic's DRC reported a metal2 spacing error
where the via stack from the bias cell's IDAC trunk landed on the idac's IDAC pin, beside the pin's own notches; the
stack now sits 1.4 um below the pin and a short metal2 bar joins them. LVS then left arrival_a and arrival_b
unmatched: the wire from each chain's output was drawn at the height of the output pin's label box, where the pin
is only a vertical stub, and missed the track at 13 um in the chain. The arrival wires now leave at the track's
height and turn down to the detector's inputs on metal3.

A wiring slip between two blocks is planted as a patch to the macro script
(``tests/faults/macro_ibota_on_in_track.patch``). The OTA's bias riser lands one track low at the integrator's left
end, on the IN stub that runs past it to the pin. The drawn layout then passes Magic's DRC, and LVS reports IN
joined to an extra source or drain and IBOTA unmatched (``signoff extract`` on a patched copy).

Crossings on the macro
~~~~~~~~~~~~~~~~~~~~~~
The loop bench ran on the macro extracted as one cell once in each range at the five crossings of the
specification's ranges, from a scratch configuration with the crossings as its corners (``signoff sim``, commit
0a91865's layout, two runs at a time). Each run is one 200-slot frame from power-up at half scale (500 nA or 4 uA),
and its error is count plus residue against the ideal count.

.. list-table::
   :header-rows: 1

   * - crossing
     - 1 uA range: error, power
     - 8 uA range: error, power
     - C_IN, 1 uA / 8 uA range
   * - ss, 1.6 V, 70 C
     - +0.003 count, 11.3 uW
     - -0.786 count, 44.5 uW
     - 0.216 / 0.740 pF
   * - ff, 2.0 V, 0 C
     - -0.002 count, 15.5 uW
     - +0.004 count, 54.8 uW
     - 0.214 / 0.738 pF
   * - ff, 1.6 V, 70 C
     - +0.004 count, 11.8 uW
     - -0.337 count, 44.3 uW
     - 0.220 / 0.745 pF
   * - ss, res and cap low, 1.6 V, 0 C
     - -0.017 count, 11.2 uW
     - -0.167 count, 42.3 uW
     - 0.208 / 0.732 pF
   * - ff, res and cap high, 2.0 V, 70 C
     - +0.001 count, 16.6 uW
     - -0.234 count, 58.3 uW
     - 0.221 / 0.746 pF

Every run is within the function row's 2 counts. The longest run of packets is 2 everywhere except at ff, 1.6 V and
70 C in the 1 uA range, where it is 3, and the charge left one slot after a run stays within 0.08 packet. The 8 uA
range again reads low at most crossings, by up to 0.79 count. Each run took 199 s to 284 s of user CPU, with the
machine figure at 24.6 s just after them.
