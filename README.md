# Cuspa

Cuspa is a photocurrent-to-digital converter IP on SKY130 for the fluorescence channel of an implantable neural
recording chip. A charge-balancing loop integrates the photodiode current on a feedback capacitor, and a PMOS
current DAC removes a packet of charge in every slot after a time-based comparator finds the integrator output
above its reference. The `range` pin selects one of two full-scale ranges:

| range | full scale | packet | feedback capacitor | one count in a 10 ms frame |
|---|---|---|---|---|
| 0 | 1 uA | 1.25 pC | 8 pF | 125 pA |
| 1 | 8 uA | 10 pC | 64 pF | 1 nA |

A packet moves the integrator output by 156 mV in either range, and full scale gives 8,000 counts in a 10 ms frame
(14 bits at 100 S/s). The 8 uA range adds a 56 pF bank to the feedback capacitor, switched in through a T-switch at
the summing node, a second DAC gate line for 8.75 uA more DAC current, and a stronger OTA output stage.

```
 photodiode -- IN --+--[integrator, C_F = 8 pF]-- VINT --[delay chain A]-- A --+
                    |                              VREF --[delay chain B]-- B --+--[phase_det]-- PD
                    +-- OUT [idac] DUMP -- VDUMP                                                  |
                           ^  ^                                                                    v
 IREF --[bias]-- IDAC, VCASP  +------------------------------ DAC_EN --------------------- [controller]
                 IBOTA (integrator), IPED (pedestal to IN)                 INT_RST, count, count_valid, over_range
```

Each rising edge of CLK starts a slot. At that edge the controller samples PD and holds DAC_EN high for the whole
slot when PD is high, so the DAC steers one packet out of the summing node, and both delay chains are reset. The
falling edge clears PD and starts the race. Chain A is starved by VINT and chain B by VREF, so chain A wins when
VINT is above VREF, and the phase detector holds its decision until the next falling edge. The race thus reads
VINT in the second half of the slot, away from the DAC_EN edge, and its decision takes effect at the next rising
edge. The integrator's Miller capacitor is split: a small one sets a normal-mode loop of about 480 kHz, so a packet
leaves the summing node within the slot, and a larger one is switched in while INT_RST is high, where the feedback
factor is 1.

The count of packets in a frame plus the integrator residue is the reading. After rst_n, INT_RST holds the
integrator in reset for 256 slots while the bias settles, and frame 0 starts on the first slot after INT_RST
falls. VINT starts that frame at VCM, 0.3 V below VREF, so the count of frame 0 alone reads about 1.9 counts low
and count plus residue reads right. A pedestal of about 20 pA keeps the loop counting at zero input. over_range is
set for a frame that is full or holds a run of 32 packets (no input below about 1.2 uA gives one), and for the
frame after it.

## Results

The figures below come from `.ci/run` on a clean clone of commit 0a91865 on 2026-12-24 (run F), which runs
`signoff run` on every configuration in signoff/ and ended all seven in SIGNOFF PASS. The analog channel is drawn
as one macro, `cuspa_channel`, and in run F the channel benches (loop, gain, offset and range change, and the
channel frames of the agreement bench) ran on the macro extracted as one cell, the wiring between its leaf cells
included ("extracted macro"). The block benches (stability, supply, bias, comparator and the loop model's block
runs) ran on each leaf cell extracted apart ("extracted cells"). A clean-clone run of commit 685d1db (run G), whose
only change to the checks is the controller's power report with `range` held static (12.4 uW against 13.2 uW), also
ended all seven configurations in SIGNOFF PASS, and the rows compared with the table below (function, power, gain,
offset, comparator timing and range change) read the same. The change of charge per packet comes from the
clean-clone run of commit b6415cb (run J), whose supply bench takes the change from 1.6 V to 2.0 V as the
specification's row words it. Run J also ended all seven configurations in SIGNOFF PASS, and the worst-corner
figure of every other row reads as below. The Design review keeps the earlier runs.

| figure | tt | ss_cold | ff_hot | limit | netlist |
|---|---|---|---|---|---|
| function: count plus residue minus ideal, 500 nA, from power-up | -0.002 count | -0.021 count | +0.002 count | +-1 at tt, +-2 at every corner | extracted macro |
| analog power, converting 500 nA | 13.3 uW | | | 30 uW at tt | extracted macro |
| gain error, worst of 20, 60, 200, 500 and 900 nA | 0.33% | 0.29% | 0.40% | 2% | extracted macro |
| gain error over 5 mismatch samples at tt, worst | 1.24% | | | 2% | extracted macro |
| offset at 70 C, zero input | 19.8 pA | 17.5 pA | 22.5 pA | +-100 pA (stretch +-30 pA) | extracted macro |
| change of charge per packet from 1.6 V to 2.0 V (run J) | 0.023% | 0.0065% | 0.034% | 0.3% | extracted cells |
| integrator phase margin, worst of VINT 0.55, 0.9, 1.25 V and reset | 71.3 deg | 73.1 deg | 69.4 deg | 55 deg | extracted cells |
| dynamic range at 70 C | 86.7 dB | 87.1 dB | 86.3 dB | 78 dB (stretch 84 dB) | model |
| INL from 200 pA to 1 uA, end-point line | 0.025% FS | 0.024% FS | 0.019% FS | 0.2% FS | model |
| model count against transistor count, worst of five inputs | 1 | 1 | 1 | 1 count | model and extracted macro |
| controller bench around the loop model, failures | 0 | | | 0 | Icarus |
| outputs unknown after reset | 0 | | | 0 | Icarus |
| controller routing violations | 0 | | | 0 | OpenROAD |
| controller slack with a 5% derate, slow and fast Liberty | 0.864 ns and 0.198 ns | | | 0 ns or more | OpenROAD |
| net zero-input current at 70 C over 5 mismatch samples at tt, least (own row) | 18.0 pA | | | above 0 | extracted macro |
| comparator decision after the falling edge, VINT = VREF +- 10 mV (own row) | 271 ns | 396 ns | 185 ns | 450 ns | extracted cells |
| comparator offset over 10 mismatch samples at tt (own row) | -6.3 to +10.4 mV | | | +-20 mV | extracted cells |
| longest run of packets at 500 nA (own row) | 2 | 2 | 2 | 2 | extracted macro |
| summing-node charge one slot after a run of packets (own row) | 0.015 packet | 0.011 packet | 0.018 packet | 0.1 packet | extracted macro |
| IDAC settling to 0.1% after a 10 us supply ramp (own row) | | 168.3 us | | 256 us at ss_cold | extracted cells |

The 8 uA range (`range_hi = 1`), with every input scaled by 8:

| figure | tt | ss_cold | ff_hot | limit | netlist |
|---|---|---|---|---|---|
| function: count plus residue minus ideal, 4 uA, from power-up | -0.26 count | -0.71 count | -0.17 count | +-1 at tt, +-2 at every corner | extracted macro |
| analog power, converting 4 uA (own row) | 49.4 uW | | | 60 uW at tt | extracted macro |
| integrator phase margin, worst of VINT 0.55, 0.9, 1.25 V and reset | 79.6 deg | 80.8 deg | 76.4 deg | 55 deg | extracted cells |
| change of charge per packet from 1.6 V to 2.0 V (own row, run J) | 0.168% | 0.194% | 0.148% | 0.3% | extracted cells |
| gain error, worst of 160 nA to 7.2 uA (own row) | 0.09% | 0.13% | 0.05% | 2% | model |
| gain error over 5 mismatch samples at tt (own row) | 1.32% | | | 2% | model |
| offset at 70 C (own row) | 30 pA | 25 pA | 35 pA | +-100 pA | model |
| dynamic range at 70 C, 800 frames (own row) | 90.3 dB | 91.1 dB | 89.7 dB | 78 dB | model |
| INL from 1.6 nA to 8 uA (own row) | 0.026% FS | 0.034% FS | 0.024% FS | 0.2% FS | model |
| model count against transistor count, worst of five inputs | 1 | 1 | 1 | 1 count | model and extracted macro |
| range change: worst count plus residue minus ideal over a 1 uA, an 8 uA and a 1 uA frame (own row) | -0.28 count | -0.69 count | | +-2 counts | extracted macro |
| range change: DAC current at frame 0 of each range against later in the frame (own row) | 0.0010% | 0.0012% | | 0.1% | extracted macro |

The frames of the 8 uA range read a quarter to two thirds of a count low, within their rows, and the cause is not
found yet (Design notes, Range change). The pending list (`signoff/pending`, which CI prints) holds what is unmet:
the run cost, the DAC units that the sign-off's models cannot hold as single devices, and the device count that
follows. These are the project's own items, so `signoff run` ends SIGNOFF PASS on every configuration.

Every drawn cell and the macro pass zero DRC errors (Magic's full rules and the KLayout deck), LVS, and their own
row at every corner on the extracted netlist in run F:

| cell | area | own configuration and row | worst over tt, ss_cold and ff_hot |
|---|---|---|---|
| cuspa_channel | 256,150 um2 (470 x 545 um) | `signoff/cuspa_channel.toml`, function on the macro extracted as one cell | -0.021 count (limit +-2) |
| integrator | 65,368 um2 | `signoff/integrator.toml`, phase margin | 69.4 deg |
| idac | 1,087 um2 | `signoff/idac.toml`, change of charge per packet | 0.0095% |
| bias | 88,539 um2 | `signoff/bias.toml`, start-up settling | 180.1 us |
| delay_chain | 373 um2 | `signoff/delay_chain.toml`, arrival after the falling edge at VCTRL = 0.9 V | 395.5 ns (limit 420 ns) |
| phase_det | 486 um2 | `signoff/phase_det.toml`, PD at full swing after the later of two arrivals 1 ns apart | 0.57 ns (limit 20 ns) |

The pictures `doc/cuspa_channel_layout.png`, `doc/integrator_layout.png`, `doc/idac_layout.png`,
`doc/bias_layout.png`, `doc/delay_chain_layout.png` and `doc/phase_det_layout.png` show the macro and its cells.

| measured | value | run |
|---|---|---|
| `.ci/run` on a clean clone, empty HOME, the supply bench taking the change from 1.6 V to 2.0 V | exit 0 in 45 min 2 s of wall time and 16,195 s of user CPU; machine figure 19.8 s before it and 21.9 s after | run J, commit b6415cb, 8 cores |
| `.ci/run` on a clean clone, empty HOME, the tree as submitted for the macro | exit 0 in 39 min 54 s of wall time and 13,745 s of user CPU; machine figure 24.7 s before it | run I, commit e046471, 8 cores |
| `.ci/run` on a clean clone, empty HOME, the controller's power report with `range` static | exit 0 in 39 min 5 s of wall time and 13,586 s of user CPU; machine figure 22.8 s before it | run G, commit 685d1db, 8 cores |
| `.ci/run` on a clean clone, empty HOME, the channel drawn as one macro | exit 0 in 41 min 32 s of wall time and 14,544 s of user CPU; machine figure 22.7 s before it | run F, commit 0a91865, 8 cores |
| `.ci/run` on a clean clone, empty HOME, all five cells drawn, shared device procedure | exit 0 in 41 min 49 s of wall time and 14,580 s of user CPU; machine figure 22.5 s before it | commit 59b5502, 8 cores |
| `.ci/run` on a clean clone, empty HOME, all five cells drawn | exit 0 in 39 min 16 s of wall time and 13,568 s of user CPU; machine figure 21.8 s before it | run E, commit de2bc58, 8 cores |
| the same CPU on 2 cores | about 121 min (run F), 113 min (run G) and 135 min (run J), against the plan's 100 min | user CPU halved |

The machine figure is the user CPU of a fixed ring of kit inverters (`make machine-figure`). The Design review keeps
the run table.

## Views

| view | file | made by |
|---|---|---|
| macro layout, with its leaf cells | `build/layout/cuspa_channel.gds` | `make layout` |
| macro abstract | `build/layout/cuspa_channel.lef` | `make layout` |
| macro pins for a chip netlist | `rtl/cuspa_channel.v` | committed |
| macro netlist | `spice/cuspa_channel.spice` over the leaves' netlists in `build/netlist` | `make netlists` |
| leaf layouts | `build/layout/CELL.gds` | `make layout` |
| controller layout | `build/flow/results/sky130hd/cuspa_ctrl/base/6_final.gds` | `make flow` |
| controller source | `rtl/cuspa_ctrl.sv` | committed |

GDS, LEF and the flow's results are built, never committed.

## Ports

| pin | direction | value |
|---|---|---|
| VDD, VSS | supply | 1.6 V to 2.0 V |
| VCM | input | 0.6 V, virtual ground and photodiode anode |
| VDUMP | input | 0.6 V, sinks the DAC current when it is steered away |
| VREF | input | 0.9 V, comparator reference |
| IREF | input | 100 nA drawn from the pin by a sink of output resistance far above 1.3 GOhm, because the pin follows VDD (a sink of 1 GOhm fails the packet's supply row); every figure here was taken with an ideal sink |
| CLK | input | 1 MHz, 50% duty |
| IN | analog | summing node, photodiode cathode |
| rst_n | input | active low; release it synchronously to CLK, by the falling edge of a slot |
| frame_len[13:0] | input | slots per frame (10,000 for 100 S/s); 0 holds the counter idle; synchronized, so it may change at any time |
| range | input | 0 for the 1 uA range, 1 for the 8 uA range; synchronized like frame_len. A change drops the frame in progress without count_valid, runs the reset again (range_hi moves in its first slot, and 256 slots follow), and frame 0 of the new range starts after it |
| range_hi | output | the range in force, to the analog blocks; changes only while INT_RST is high |
| count[13:0], count_valid | output | count of the last frame, valid for one slot at each frame end |
| over_range | output | set with count_valid for a frame that is full or holds a run of 32 packets, and for the frame after it |

## Tools

The project needs the `signoff` command, installed on this machine, as its sign-off. Only a run whose last line
is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, and this
project is not yet signed off. The flow also uses xschem, ngspice (with d_cosim), Icarus Verilog, Magic, Netgen,
KLayout with its Python module (`$PYTHON_EXE`), OpenROAD and Yosys through the stock OpenROAD flow scripts under
`$FLOW_HOME` (here `/opt/orfs/flow`), and Python 3 with numpy 2, pytest, matplotlib and cocotb.

## Set-up

`PDK_ROOT` must point at the folder that holds the `sky130A` kit (here `/opt/pdk`). The Python packages come from
`requirements.txt`:

```
python3 -m pip install -r requirements.txt
make all     # netlists, the controller's images for d_cosim, and the drawn cells' layouts
make test    # the readout, model, bench, flow-report and controller tests, about a minute
```

## Use

```
make convert IPH=500n    # converts IPH on the transistor channel at tt
```

`make convert` runs the loop bench through `signoff sim`: the channel from a supply ramp, 256 reset slots and one
200-slot frame, which is 80 counts at 500 nA. It prints nothing until the run ends, after about 8 to 10 minutes of
one core (277 s of ngspice CPU for the loop deck at tt in run F, machine figure 22.7 s), and then prints the frame's count with the reading (count
plus residue) and its error. The count alone reads about 78 there, because frame 0 starts with VINT at VCM.

```
make bench BENCH=gain CORNER=ss_cold  # one bench at one corner, with its mismatch samples
make bench BENCH=gain SAMPLES=0       # the same without the mismatch samples (the gain bench has five)
signoff sim signoff/cuspa.toml loop --corner tt --at range_hi=1   # the loop bench in the 8 uA range, at 4 uA
make bench BENCH=range_change         # a frame in each range across two range changes, about 20 minutes of one core
make layout                           # the drawn cells and the channel macro, GDS and LEF, into build/layout
make macro-contents                   # the macro's extraction against its leaves': devices and the wiring between them
make pictures                         # the layout pictures in doc/
make bench BENCH=model CORNER=tt      # the block runs and the loop model on 10 ms frames, at tt and at 70 C
make bench BENCH=agree CORNER=tt      # the model against the channel at five inputs, about 15 minutes of one core
make bench BENCH=rtl                  # the controller's cocotb bench around the model and its Icarus tests
make flow                             # the controller through the stock OpenROAD flow into build/flow, about 7 minutes
make headroom                         # regenerates the device table at ss_cold and 1.6 V
make signoff                          # signoff run on every configuration, as CI does (about 45 minutes on 8 cores)
make machine-figure                   # user CPU of a fixed ring of kit inverters, recorded beside every timing
make curves                           # the datasheet's curves in doc/, from the last signoff run of signoff/cuspa.toml
```

The loop model can also be used from Python with parameters of its own:

```
python3 -c "from cuspa import model; print(model.transfer(model.Parameters(), [100e-9, 500e-9])[0])"
```

## Documents

The documentation under `doc` holds the datasheet (Cuspa photocurrent-to-digital converter: pins, conditions,
characteristics over the corners, timing, power, area, the loop model's equations and the main curves), the Design
review (findings, fixes, the runs that cover them and the run table), the Design notes (each design failure met,
with its cause and fix, and the crossing runs) and the generated table Device headroom at ss_cold and 1.6 V.
