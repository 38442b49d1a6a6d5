# Cuspa

Cuspa is a photocurrent-to-digital converter IP on SKY130 for the fluorescence channel of an implantable neural
recording chip. A charge-balancing loop integrates the photodiode current on an 8 pF feedback capacitor, and a
PMOS current DAC removes a 1.25 pC packet whenever a time-based comparator finds the integrator output above its
reference. Full scale is 1 uA, which gives 8,000 counts in a 10 ms frame (14 bits at 100 S/s).

```
 photodiode -- IN --[integrator, C_F]-- VINT --[delay chain A]--+
                |                              [delay chain B]--+--[phase_det]-- PD --[controller]
                +-- OUT [idac] DUMP -- VDUMP                                               |
 IREF --[bias]-- IDAC, VCASP, IBOTA, IPED                              DAC_EN <------------+
```

## Status

The work is a first cut in progress. The integrator, bias and idac cells exist as xschem schematics, the
delay chain and phase detector exist as drafts that have not been simulated, and the controller and the whole
channel do not run yet. Every unmet or unbuilt row is listed in `signoff/pending`, which CI prints.

| figure | value | limit | source |
|---|---|---|---|
| integrator phase margin, worst of VINT 0.55, 0.9, 1.25 V and reset | 70.4 deg (ff_hot, reset) | at least 55 deg | schematic, `signoff sim signoff/cuspa.toml stability --corner ff_hot` |
| OTA DC gain | 89.7 to 91.4 dB | none | schematic, `integrator_dc` bench at tt, ss_cold, ff_hot |
| OTA supply current | 4.24 uA at tt | budget 4 uA | schematic, `integrator_dc` bench at tt |
| OTA random offset, 3 sigma | 6.2 mV by arithmetic, 1.92 mV sigma over 20 samples | budget 8 mV | schematic, `integrator_dc --samples 20` at tt |

## Tools

The project needs the `signoff` command, installed on this machine, as its sign-off. Only a run whose last line
is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Use

```
make all                 # netlists the xschem cells (and builds the controller once it exists)
make test                # runs the tests
make bench BENCH=stability CORNER=tt
make signoff             # signoff run signoff/cuspa.toml
```

The command that converts a photocurrent on the transistor channel (`make convert IPH=500n`) needs the loop
bench, which is not built yet.
