# Cuspa

Cuspa is a photocurrent-to-digital converter IP on SKY130 for the fluorescence channel of an implantable neural
recording chip. A charge-balancing loop integrates the photodiode current on an 8 pF feedback capacitor, and a
PMOS current DAC removes a 1.25 pC packet in every slot after a time-based comparator finds the integrator output
above its reference. Full scale is 1 uA, which gives 8,000 counts in a 10 ms frame (14 bits at 100 S/s).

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

The figures below come from the whole sign-off run of 2026-12-23 (`signoff run` on every configuration in
signoff/, at commit 5dc74dc). The integrator, idac and bias are extracted from their layouts. The delay chains
and the phase detector are simulated from their schematics, with estimated wire loads. The loop model is not
built, so no figure comes from it yet.

| figure | tt | ss_cold | ff_hot | limit | netlist |
|---|---|---|---|---|---|
| function: count plus residue minus ideal, 500 nA, from power-up | +0.026 count | +0.021 count | +0.024 count | +-1 at tt, +-2 at every corner | extracted core |
| analog power, converting 500 nA | 12.4 uW | | | 30 uW at tt | extracted core |
| gain error, worst of 20, 60, 200, 500 and 900 nA | 0.32% | 0.34% | 0.40% | 2% | extracted core |
| gain error over 5 mismatch samples at tt, worst | 1.24% | | | 2% | extracted core |
| offset at 70 C, zero input | 19.0 pA | 16.7 pA | 21.7 pA | +-100 pA (stretch +-30 pA) | extracted core |
| change of charge per packet from 1.6 V to 2.0 V | 0.006% | 0.004% | 0.003% | 0.3% | extracted |
| integrator phase margin, worst of VINT 0.55, 0.9, 1.25 V and reset | 73.7 deg | 75.4 deg | 71.8 deg | 55 deg | extracted |
| net zero-input current at 70 C over 5 mismatch samples at tt, least (own row) | 15.3 pA | | | above 0 | extracted core |
| comparator decision after the falling edge, VINT = VREF +- 10 mV (own row) | 251 ns | 370 ns | 170 ns | 450 ns | schematic |
| comparator offset over 10 mismatch samples at tt (own row) | -4.5 to +3.2 mV | | | +-20 mV | schematic |
| longest run of packets at 500 nA (own row) | 2 | 2 | 2 | 2 | extracted core |
| summing-node charge one slot after a run of packets (own row) | 0.010 packet | 0.007 packet | 0.010 packet | 0.1 packet | extracted core |
| IDAC settling to 0.1% after a 10 us supply ramp (own row) | | 139.9 us | | 256 us at ss_cold | extracted |

"Extracted core" means the whole channel with the integrator, idac and bias extracted and the comparator from its
schematic. The rows that are not built (dynamic range, INL, model agreement and the controller's logic rows) stand
in `signoff/pending`, which CI prints with the reason for each.

The drawn cells each pass zero DRC errors (Magic's full rules and the KLayout deck), LVS, and their own row at
every corner on the extracted netlist:

| cell | area | wiring capacitance | own configuration and row | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| integrator | 17,624 um2 | 1,283 fF | `signoff/integrator.toml`, phase margin | 73.7 deg | 75.4 deg | 71.8 deg |
| idac | 529 um2 | 79 fF | `signoff/idac.toml`, change of charge per packet | 0.0005% | 0.0022% | 0.0006% |
| bias | 16,810 um2 | 2,065 fF | `signoff/bias.toml`, start-up settling | 143.5 us | 139.8 us | 149.6 us |

The pictures `doc/integrator_layout.png`, `doc/idac_layout.png` and `doc/bias_layout.png` show the cells.

| measured | value | run |
|---|---|---|
| CPU of the whole sign-off | 13,318 s, with the machine's supply figure at 25.9 s | every configuration at commit 5dc74dc, 8 cores |
| wall time of the whole sign-off | 29 min 52 s | the same run |
| `.ci/run` on a clean clone, empty HOME | exit 0 in 25 min 32 s of wall time and 11,268 s of user CPU, supply figure 18.8 s | commit 5419d4e, 8 cores, same figures as the sign-off run |
| the same, again | exit 0 in 32 min 2 s of wall time and 14,033 s of user CPU, supply figure 20.3 s just after | commit 9932d92, 8 cores, same figures; over the 30 minutes, and listed in the pending list |
| CPU of one 200-cycle whole-channel transient at tt | 215 s on the extracted core, against the plan's target of 60 s | gain at 500 nA in the same run |

The supply figure is the user CPU of `signoff sim signoff/cuspa.toml supply --corner tt` on the idle machine, and
it moved between 14.4 s and 37 s on the same machine during that day, so every timing is quoted with it. The
Design review keeps the run table.

## Ports

| pin | direction | value |
|---|---|---|
| VDD, VSS | supply | 1.6 V to 2.0 V |
| VCM | input | 0.6 V, virtual ground and photodiode anode |
| VDUMP | input | 0.6 V, sinks the DAC current when it is steered away |
| VREF | input | 0.9 V, comparator reference |
| IREF | input | 100 nA drawn from the pin |
| CLK | input | 1 MHz, 50% duty |
| IN | analog | summing node, photodiode cathode |
| frame_len[13:0] | input | slots per frame (10,000 for 100 S/s); 0 holds the counter idle; change it only while the counter is idle |
| count[13:0], count_valid | output | count of the last frame, valid for one slot at each frame end |
| over_range | output | set with count_valid for a frame that is full or holds a run of 32 packets, and for the frame after it |

## Tools

The project needs the `signoff` command, installed on this machine, as its sign-off. Only a run whose last line
is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, and this
project is not yet signed off. The flow also uses xschem, ngspice (with d_cosim), Icarus Verilog, Magic, Netgen,
KLayout with its Python module (`$PYTHON_EXE`), and Python 3 with numpy 2, pytest and matplotlib.

## Set-up

`PDK_ROOT` must point at the folder that holds the `sky130A` kit (here `/opt/pdk`). The Python packages come from
`requirements.txt`:

```
python3 -m pip install -r requirements.txt
make all     # netlists, the controller's images for d_cosim, and the drawn cells' layouts
make test    # the readout, bench and controller tests, about half a minute
```

## Use

```
make convert IPH=500n    # converts IPH on the transistor channel at tt
```

`make convert` runs the loop bench through `signoff sim`: the channel from a supply ramp, 256 reset slots and one
200-slot frame, which is 80 counts at 500 nA. It prints nothing until the run ends, after about 8 to 10 minutes of
one core (about 500 s of CPU at a supply figure of 26 s), and then prints the frame's count with the reading (count
plus residue) and its error. The count alone reads about 78 there, because frame 0 starts with VINT at VCM.

```
make bench BENCH=gain CORNER=ss_cold  # one bench at one corner, with its mismatch samples
make bench BENCH=gain SAMPLES=0       # the same without the mismatch samples (the gain bench has five)
make layout                           # the drawn cells into build/layout
make pictures                         # the layout pictures in doc/
make headroom                         # regenerates the device table at ss_cold and 1.6 V
make signoff                          # signoff run on every configuration, as CI does (about 30 minutes on 8 cores)
```

## Documents

The documentation under `doc` holds the Design review (findings, fixes, the runs that cover them and the run
table), the Design notes (each design failure met, with its cause and fix, and the crossing runs) and the
generated table Device headroom at ss_cold and 1.6 V.
