# LIAS

LIAS is a capless low-dropout regulator on SKY130. It makes the 1.2 V always-on supply of a
radiation-tolerant microcontroller from its 1.7 to 1.95 V rail, drives 0.1 to 2 mA into 1 nF
of downstream decoupling, and wakes from shutdown in a few microseconds. It must also start
and regulate at the dose corner, where every pfet's threshold magnitude has risen by 175 mV
and its mobility has fallen by a quarter. Enable and power good are its only pins besides
the supplies, VREF and VOUT. It has no logic and no trim.

This is the first cut. Every block is a transistor-level SPICE subcircuit written as text, simulated
with estimated wire capacitance. Nothing is drawn yet, and the behavioural model is not built.

## Design

```
  VIN ──────────────┬─────────────────────┬──────────────────┐
                    │                     │                  │
  EN ───────► lias_reference       lias_amplifier        lias_pass
               IBAMP ─────────────► IB                       │
               IBPG ──┐   VREF ───► INP      GATE ──────────►│
                      │   FB ─────► INN      Cc to VOUT      │
                      ▼                                      ▼
  VREF ──► lias_power_good ◄── PGS ◄── lias_divider ◄─── VOUT ──► 1 nF and load
                 │                          │
                 └──► PG                    └──► FB
```

A single-stage folded-cascode amplifier with an nfet_01v8_lvt input pair drives a
common-source pfet_01v8 pass device. A 9.9 pF MIM capacitor from VOUT to the pass gate splits
the poles. A divider of twenty res_high_po units feeds 0.75 of VOUT back and 0.8 of it to the
power-good comparator. A beta-multiplier reference biases the amplifier with 1 uA and the
comparator with 0.5 uA.

The amplifier's tail is only 1 uA, for light-load stability, so a slew boost of about 50 uA
sinks the gate while FB is more than about 40 mV below VREF. It watches the amplifier's own
left branch, so it is off in regulation under mismatch. A steering pair compares VOUT with
VREF and tapers the boost away as VOUT approaches 1.18 V. A lift of about 9 uA raises the
gate while FB is more than about 40 mV above VREF. The gate is held at VIN while EN is low
and until the amplifier's own bias is present.

| Cell | File | Ports |
|---|---|---|
| lias_reference | cells/lias_reference.spice | VIN VSS EN IBAMP IBPG |
| lias_amplifier | cells/lias_amplifier.spice | VIN VSS EN IB INP INN GATE VOUT |
| lias_pass | cells/lias_pass.spice | VIN GATE VOUT |
| lias_divider | cells/lias_divider.spice | VOUT FB PGS VSS |
| lias_power_good | cells/lias_power_good.spice | VIN VSS EN IB VREF PGS PG |
| lias (top level) | cells/lias.spice | VIN VSS EN VREF VOUT PG |

## Results

Every figure below is from the schematic, with estimated wire capacitance, as printed by
`signoff run signoff/lias.toml` when `.ci/run` ran in a clean clone of the commit that added
this table. A figure over corners is
the worst over tt, slow (ss, 1.7 V, -40 C) and fast (ff, 1.95 V, 85 C), and the dose corner
(ss, 1.7 V, 27 C, pfets degraded) where the row names it. Mismatch rows use 30 fixed-seed
samples at each corner and supply.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Output at 0.1 and 2 mA, typical | 1.15 to 1.25 V | 1.2009 V | tt | met |
| Output at 0.1 and 2 mA, 1.7 and 1.95 V | 1.15 to 1.25 V | 1.2021 V | fast, 1.95 V | met |
| Output under mismatch, untrimmed | 1.15 to 1.25 V | 1.2085 V | fast, 1.95 V, sample 27 | met |
| Start-up, then output at 2 mA, dose corner | 1.15 to 1.25 V | 1.1957 V | dose | met |
| Wake-up to 2% at 1 mA | at most 5 us | 4.03 us | slow | met |
| Wake-up to 2% at 1 mA (stretch) | at most 1 us | 4.03 us | slow | missed |
| Undershoot, 0.1 to 2 mA in 2 us | at most 200 mV | 126 mV | fast | met |
| Phase margin at 0.1 and 2 mA | at least 45 deg | 55.7 deg | fast, 0.1 mA | met |
| Reference start-up, from EN and from a supply ramp | at most 5 us | 0.40 us | slow | met |
| Quiescent current at 0.1 and 2 mA | at most 50 uA | 18.4 uA | tt | met |
| Shutdown current, 85 C, 1.95 V | at most 1 uA | 0.034 uA | fast | met |
| PSRR at 10 kHz, 1 mA (stretch) | at least 40 dB | 19.7 dB | slow | missed |
| Model against transistors | at most 20 mV | not built | | pending |
| Lowest PG through the load step | at least 0.975 V | 1.685 V | slow | met |
| Highest VOUT on a supply ramp, 0.1 mA | at most 1.3 V | 1.367 V | fast | pending |
| Highest VOUT after enable, 0.1 mA | at most 1.3 V | 1.416 V | fast | pending |
| Boost current, typical | at least 40 uA | 48.6 uA | tt | met |
| Boost current, slow corner | at least 28 uA | 33.1 uA | slow | met |
| Tail-node voltage, slow corner | at least 0.15 V | 0.352 V | slow | met |
| Boost current once settled, under mismatch | at most 1 uA | 0.022 uA | fast, 1.7 V | met |
| Lift current once settled, under mismatch | at most 1 uA | 0.006 uA | fast, 1.95 V | met |
| Highest PG before VOUT reaches 1.1 V | at most 0.2 V | 0.0023 V | tt | met |
| VOUT at which PG rises | 1.10 to 1.15 V | 1.126 V | slow | met |
| VOUT at which PG falls, after the deglitch | 1.05 to 1.10 V | 1.084 V | slow | met |

The planted fault, the reference's start-up kick wired to the wrong node, fails the
reference_startup row as it must. The rows still open, with their reasons and figures, are in
`signoff/pending`, which `make check` prints.

The wake-up and load-step curves at typical below come from `python3 -m lias.plots`, which
runs the wakeup and loadstep benches on the schematic and writes these two files. At 0.1 mA
the output rings after wake-up and takes about 7 us to settle within 2%.

![Wake-up at typical](doc/wakeup.png)

![Load step at typical](doc/loadstep.png)

## Sign-off

LIAS needs the `signoff` command, which is installed on the project's machines and is not part
of this repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`. The locked
limits and corners are copied unchanged into `signoff/lias.limits.toml` and
`signoff/corners.toml`, and `signoff/lias.toml` adds the benches, the planted fault and the
project's own rows.

## Using the repository

| Command | What it does |
|---|---|
| `make` | Writes the gm/ID and delay tables, prints the error budget, and runs every bench at typical with a table of figures |
| `make check` | Runs the pytest tests, then `signoff run` on every configuration in signoff/, then prints signoff/pending |
| `python3 -m lias.hand tb/wakeup.sp --corner slow` | Runs one plain deck at one corner outside signoff (also `--vdd`, `--temp`, `--seed`) |
| `LIAS_CORNER=dose python3 -m lias.benches refstart` | Runs a deck from tb/ through the dose step at one corner, as the dose and refstart benches do |
| `python3 -m lias.hand tb/reference_block.sp` | Runs a block bench (reference_block, power_good_block, amplifier) on its own |
| `signoff sim signoff/lias.toml loop --corner tt` | Runs one bench at one corner through signoff |
| `python3 -m lias.plots` | Remakes the two plots in doc/ |

You need ngspice, the SKY130 kit under `PDK_ROOT`, `signoff`, GNU make and patch, and Python
3.11 with numpy, scipy, pytest and matplotlib. `.ci/run` installs make, patch and the Python
packages, then runs `make check`.

| Folder | Contents |
|---|---|
| cells/ | One subcircuit a block, and the top level |
| tb/ | Plain ngspice benches, and the decks of the two command benches |
| lias/ | Error budget, tables, measurement code, dose step, bench runners and plots |
| signoff/ | Configuration, locked limits and corners, and the pending list |
| doc/ | Design review table, design failures, plots |
| tests/ | pytest tests, cases written by the project, and the planted fault |

The dose corner is applied by `lias/dose.py`. It lists every pfet_01v8 in the netlist that
signoff hands a bench and in the top level, writes ngspice alter lines that lower each one's
delvto by 0.175 V on top of the kit's and mismatch's value and set its mulu0 to 0.75, prints
how many it altered, and fails when that differs from the count in the netlist.

## References

- Design of radiation-tolerant linear regulators in a high-voltage 0.18 um technology
  (master's thesis, Politecnico di Torino, 2023), section 2.4, for the dose corner.
