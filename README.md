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

Each rising edge of CLK starts both delay chains. Chain A is starved by VINT and chain B by VREF, so chain A wins
when VINT is above VREF. The phase detector holds PD from the decision to the falling edge, the controller samples
it there and raises DAC_EN for the next slot, and the DAC steers one packet out of the summing node. The count of
packets in a frame plus the integrator residue is the reading. After rst_n, INT_RST holds the integrator in reset
for 256 slots while the bias settles, and frame 0 starts on the first slot after INT_RST falls. A pedestal of
about 20 pA keeps the loop counting at zero input.

## Results

The figures below come from the whole sign-off run of 2026-12-22 (`signoff run signoff/cuspa.toml` at commit a80b4f4),
on the schematic netlists. IDAC settling at tt and ff_hot and the pedestal come from `signoff sim` runs of the bias
bench at each corner (commit 5bdb530, whose bias cell is unchanged since), and the OTA offset from the
integrator_dc bench with 20 mismatch samples at tt (commit 7985dbc), on the same schematics. No layout exists yet, so nothing here is extracted, and the loop model is not built.

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| function: count plus residue minus ideal, 500 nA, from power-up | +0.005 count | -0.005 count | +0.010 count | +-1 at tt, +-2 at every corner |
| analog power, converting 500 nA | 11.9 uW | 10.0 uW | 14.2 uW | 30 uW at tt |
| gain error, worst of 20, 60, 200, 500 and 900 nA | 0.41% | 0.36% | 0.15% | 2% |
| gain error over 5 mismatch samples at tt, worst | 1.09% | | | 2% |
| offset at 70 C, zero input | 18.6 pA | 15.1 pA | 21.7 pA | +-100 pA (stretch +-30 pA) |
| net zero-input current at 70 C over 5 mismatch samples at tt, least (own row) | 15.1 pA | | | above 0 |
| change of charge per packet from 1.6 V to 2.0 V | 0.019% | 0.016% | 0.020% | 0.3% |
| integrator phase margin, worst of VINT 0.55, 0.9, 1.25 V and reset | 76.2 deg | 78.7 deg | 70.4 deg | 55 deg |
| comparator decision after the rising edge, VINT = VREF +- 10 mV (own row) | 200 ns | 303 ns | 131 ns | 450 ns |
| IDAC settling to 0.1% after a 10 us supply ramp | 263 us | 137 us | 145 us | 256 us at ss_cold (own row) |
| pedestal current | 19.2 pA | 17.2 pA | 21.2 pA | 20 pA within 6 pA (plan) |
| OTA random offset, 3 sigma, 20 mismatch samples at tt | 5.8 mV | | | 8 mV (plan) |

The rows that are not built (dynamic range, INL, model agreement and the controller's logic rows) stand in
`signoff/pending`, which CI prints with the reason for each.

| measured | value | run |
|---|---|---|
| CPU time of one 200-cycle whole-channel transient at tt | 97 s, against the plan's target of 60 s | gain deck at 500 nA (212 slots), tt, one thread, at commit a80b4f4 |
| analog power at tt, converting 500 nA | 11.9 uW | loop bench at tt, at commit a80b4f4 |
| wall time of the whole CI on this machine (8 cores) | 836 s (13 min 56 s) | `.ci/run` on a clean clone of commit 0a58eee with an empty HOME, SIGNOFF OPEN |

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
| frame_len[13:0] | input | slots per frame (10,000 for 100 S/s); 0 holds the counter idle |
| count[13:0], count_valid | output | count of the last frame, valid for one slot at each frame end |
| over_range | output | set with count_valid for a full frame and for the frame after it |

## Tools

The project needs the `signoff` command, installed on this machine, as its sign-off. Only a run whose last line
is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, and this
project is not yet signed off. The flow also uses xschem, ngspice (with d_cosim), Icarus Verilog and Python 3
with numpy and pytest.

## Use

Set-up and conversion are two commands:

```
make convert IPH=500n    # netlists the cells, builds the controller, converts IPH on the transistor channel at tt
make test                # the readout and controller tests
```

`make convert` runs the loop bench through `signoff sim` and prints the frame's count with the reading and its
error. Other steps:

```
make all                              # netlists and the controller's images for d_cosim
make bench BENCH=gain CORNER=ss_cold  # one bench at one corner
make headroom                         # regenerates the device table at ss_cold and 1.6 V
make signoff                          # signoff run signoff/cuspa.toml, every row
```

## Documents

The documentation under `doc` holds the Design review (findings, fixes, the runs that cover them and the run
table), the Design notes (each design failure met, with its cause and fix) and the generated table Device headroom
at ss_cold and 1.6 V.
