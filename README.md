# LIAS

LIAS is a capless low-dropout regulator on SKY130. It makes the 1.2 V always-on supply of a
radiation-tolerant microcontroller from its 1.7 to 1.95 V rail, drives 0.1 to 2 mA into 1 nF
of downstream decoupling, and wakes from shutdown in a few microseconds. It must also start
and regulate at the dose corner, where every pfet's threshold magnitude has risen by 175 mV
and its mobility has fallen by a quarter. Enable and power good are its only pins besides
the supplies, VREF and VOUT. It has no logic and no trim.

Every block is a transistor-level SPICE subcircuit written as text. The reference, the amplifier
and the divider are drawn by short gdstk scripts, and sign-off simulates their extracted
netlists. The pass device and the power-good comparator stay schematics with estimated wire
capacitance. A Verilog-A model of the whole regulator, fitted at each corner from the
transistors, carries the records that are too long for CI. The datasheet is doc/datasheet.rst.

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
the poles. A divider of twenty res_high_po units, 1.41 um wide, feeds 0.75 of VOUT back and 0.8
of it to the power-good comparator. A beta-multiplier reference biases the amplifier with 1 uA
and the comparator with 0.5 uA.

The amplifier's fixed tail is only 1 uA, for stability at light load. A pfet sense stack that
shares the pass device's gate and source carries a small fraction of the pass current. Above
about 0.15 mA of load, a quarter of its excess over 0.5 uA joins the tail, and as much joins
each folding source, so the amplifier speeds up as the output pole rises with the load. Two
comparators of FB against VREF set a tapered slew boost whose size comes from the bias. The
large stage, about 22 uA at typical, sinks the gate while FB is more than about 400 mV below
VREF and tapers away until about 200 mV below it. The small stage, about 2 uA, carries the ramp
on until FB is some 20 to 40 mV below VREF, so the pass device carries little more than the load when the loop takes over. A
replica of four pass-device fingers clamps the gate where the pass current falls to a floor of
a few microamperes, so after an overshoot the gate is a short step from its operating point.
The gate is held at VIN while EN is low and until the amplifier's own bias is present.

| Cell | File | Ports | View that sign-off simulates |
|---|---|---|---|
| lias_reference | cells/lias_reference.spice | VIN VSS EN IBAMP IBPG | extracted from layout/reference.py |
| lias_amplifier | cells/lias_amplifier.spice | VIN VSS EN IB INP INN GATE VOUT | extracted from layout/amplifier.py |
| lias_pass | cells/lias_pass.spice | VIN GATE VOUT | schematic with wire estimates |
| lias_divider | cells/lias_divider.spice | VOUT FB PGS VSS | extracted from layout/divider.py |
| lias_power_good | cells/lias_power_good.spice | VIN VSS EN IB VREF PGS PG | schematic with wire estimates |
| lias (top level) | cells/lias.spice | VIN VSS EN VREF VOUT PG | wires the cells above |

Every schematic writes each drawn finger and each ratioed unit as its own device. The kit's
models are binned by width, and the kit gives an m copy a single mismatch draw, so a merged
device would simulate another circuit than the one drawn.

## Layout

`make layout` runs one gdstk script a block and writes build/gds/CELL.gds. The scripts share
the device shapes of layout/devices.py (MOS fingers with their contacts, tap strips and rings,
a res_high_po unit, a MIM array and a via stack) and wire with plain rectangles. Each block
has its wells and substrate taps inside it and labels every port on metal in its top cell.

| Block | Matching | Area (um2) |
|---|---|---|
| lias_reference | 1:8 nfet pair as nine units with XN1 in the middle and a dummy at each end, pfet mirror units in one row with the core pair centred, seven resistor units in one row between dummies | 3193 |
| lias_amplifier | input pair dummy ABBA dummy with the small comparator's pair beside it, load mirror as a cross-quad over two rows, large comparator's pair dummy A B, tap, B A dummy, sense mirror symmetric about its middle, fixed and adaptive folding sources with their diodes common-centroid about a tap, clamp and boost sinks split about their diodes, sense stack and clamp replica side by side as fingers of the pass device's size, level-shift string in one row between dummies, four MIM units as one 2 x 2 array | 12705 |
| lias_divider | twenty units in string order in one row between dummies, FB and PGS taps wired alike | 2791 |

The areas are signoff's CELL.area_um2 from the CI run on commit 252527d.
`$PYTHON_EXE layout/picture.py CELL` draws doc/layout_CELL.png from the GDS, with the Python that the
environment names in PYTHON_EXE, which has the klayout module.

![Reference layout](doc/layout_lias_reference.png)

![Amplifier layout](doc/layout_lias_amplifier.png)

![Divider layout](doc/layout_lias_divider.png)

## Results

Every figure below was printed by `make check` in the clean-clone run of `.ci/run` on commit
252527d, with an empty HOME, which took 28 minutes on 8 cores. The Extracted column is the
signing run, `signoff run`, with the reference, amplifier and divider simulated from their
extracted layouts and the pass device and comparator from their schematics. The Schematic column
is `signoff sim --schematic` on every bench in the same run, with 5 mismatch samples where the
signing run has 30. Each figure is the worst over the row's corners and samples, and Where names
the corner (tt, slow is ss at 1.7 V and -40 C, fast is ff at 1.95 V and 85 C, dose is ss at
1.7 V and 27 C with the pfets degraded). signoff writes "on the schematic" in the status of the
whole regulator's rows because two of its cells have no layout.

Whole regulator, signoff/lias.toml:

| Row | Limit | Schematic | Where | Extracted | Where | Status in the signing run |
|---|---|---|---|---|---|---|
| Output at 0.1 and 2 mA, typical corner alone | at least 1.15, at most 1.25 V | 1.2019 | tt | 1.2022 | tt | met on the schematic |
| Output at 0.1 and 2 mA, supply 1.7 and 1.95 V | at least 1.15, at most 1.25 V | 1.2034 | fast vdd=1.95 | 1.2042 | fast vdd=1.95 | met on the schematic |
| Output under mismatch, untrimmed, 0.1 and 2 mA, supply 1.7 and 1.95 V | at least 1.15, at most 1.25 V | 1.2105 | fast vdd=1.95 sample 2 | 1.2133 | fast vdd=1.95 sample 3 | met on the schematic |
| Start-up from enable, then output at 2 mA, dose corner | at least 1.15, at most 1.25 V | 1.1991 | dose | 1.1991 | dose | met on the schematic |
| Enable to within 2% of final, 1 mA, 1 nF | at most 5 us | 4.0691 | slow | 4.2235 | slow | met on the schematic |
| Enable to within 2% of final, 1 mA, 1 nF | at most 1 us | 4.0691 | slow | 4.2235 | slow | missed on the schematic (stretch) |
| Undershoot for a 0.1 to 2 mA step with 2 us edges, 1 nF | at most 200 mV | 104.3 | fast | 118.63 | fast | met on the schematic |
| Loop phase margin at 0.1 and 2 mA, 1 nF | at least 45 deg | 56.318 | fast | 56.938 | fast | met on the schematic |
| Current reference start-up, from enable and from a supply ramp | at most 5 us | 0.38878 | slow | 0.47334 | slow | met on the schematic |
| Input current less load current, enabled, 0.1 and 2 mA | at most 50 uA | 27.642 | tt | 27.637 | tt | met on the schematic |
| Input current in shutdown, 85 C, 1.95 V | at most 1 uA | 0.035066 | fast temp=85 vdd=1.95 | 0.035043 | fast temp=85 vdd=1.95 | met on the schematic |
| Supply rejection at 10 kHz, 1 mA | at least 40 dB | 22.429 | slow | 22.063 | slow | missed on the schematic (stretch) |
| Model against transistors, load-step undershoot | at most 20 mV | 3.3857 | tt | 3.4832 | fast | met on the schematic |
| Lowest PG through the 0.1 to 2 mA load step and its release | at least 0.975 V | 1.6851 | slow | 1.6851 | slow | met on the schematic |
| Highest VOUT on a 2 us supply ramp with EN tied high, 0.1 mA | at most 1.3 V | 1.4081 | fast | 1.4444 | fast | missed on the schematic |
| Highest VOUT after enable at 0.1 mA | at most 1.3 V | 1.2869 | fast | 1.3005 | fast | missed on the schematic |
| Input pair tail-node voltage, slow corner | at least 0.15 V | 0.34902 | slow | 0.34902 | slow | met on the schematic |
| Boost current available once settled, 0.1 and 2 mA, under mismatch | at most 1 uA | 0.0046331 | fast vdd=1.7 sample 4 | 0.023434 | slow vdd=1.7 sample 3 | met on the schematic |
| Highest PG after enable until VOUT reaches 1.1 V | at most 0.2 V | 0.00214 | tt | 0.0016749 | fast | met on the schematic |
| VOUT at which PG rises, forced VOUT rising at 2 mV/us | at least 1.1, at most 1.15 V | 1.1274 | slow | 1.1275 | slow | met on the schematic |
| VOUT at which PG falls, forced VOUT falling at 2 mV/us | at least 1.05, at most 1.1 V | 1.0837 | slow | 1.0837 | slow | met on the schematic |
| Gate clamp current available once settled, 0.1 and 2 mA, under mismatch | at most 0.05 uA | 0.0013325 | fast vdd=1.7 sample 1 | 0.0021428 | fast vdd=1.95 sample 22 | met on the schematic |
| Enable to within 2% of final, 0.1 mA, 1 nF | at most 5 us | 3.5239 | fast | 3.7678 | fast | met on the schematic |
| Enable to within 2% of final, 2 mA, 1 nF | at most 5 us | 4.0588 | slow | 4.2298 | slow | met on the schematic |
| Enable to within 2% of final, 0.1 mA, 1 nF, under mismatch | at most 5 us | 5.027 | slow sample 5 | 5.1667 | slow sample 18 | missed on the schematic |
| Lowest VOUT at 0.1 mA once it has entered 1.15 to 1.25 V after enable and stopped rising | at least 1.15 V | 1.193 | fast | 1.1934 | fast | met on the schematic |
| Highest VOUT after enable at 0.1 mA, fast process at -40 and 85 C, 1.95 V, under mismatch | at most 1.3 V | 1.3069 | fast temp=85 sample 3 | 1.5073 | fast temp=85 sample 3 | missed on the schematic |
| Loop phase margin at 0.5 and 1 mA, 1 nF | at least 45 deg | 77.226 | fast | 77.394 | fast | met on the schematic |
| Loop phase margin at 0.1 and 2 mA, 1 nF, slow process at 85 C and 1.7 V | at least 45 deg | 66.149 | slow temp=85 | 66.568 | slow temp=85 | met on the schematic |
| Pass current with the gate held by the clamp, VOUT at 1.2 V | at most 10 uA | 4.2236 | fast | 4.2236 | fast | met on the schematic |
| Pass current with the gate held by the clamp, VOUT at 1.2 V, fast corner under mismatch | at most 10 uA | 4.5434 | fast sample 1 | 4.8192 | fast sample 14 | met on the schematic |
| Pass current with the gate held by the clamp, VOUT at 1.2 V, dose corner | at most 10 uA | 1.4093 | dose | 1.4039 | dose | met on the schematic |
| Output at 0.1 mA, 50 us after a 2 to 0.1 mA step with a 2 us edge | at least 1.15, at most 1.25 V | 1.2028 | fast | 1.203 | fast | met on the schematic |
| Enable to within 2% of final, 1 mA, 1 nF, under mismatch | at most 5 us | 4.8306 | slow sample 2 | 6.0321 | slow sample 14 | missed on the schematic |
| VOUT at which PG rises, forced VOUT rising at 2 mV/us, under mismatch | at least 1.1, at most 1.15 V | 1.1308 | tt sample 4 | 1.1321 | tt sample 5 | met on the schematic |
| VOUT at which PG falls, forced VOUT falling at 2 mV/us, under mismatch | at least 1.05, at most 1.1 V | 1.083 | tt sample 4 | 1.0852 | tt sample 5 | met on the schematic |
| Amplifier unity-gain frequency into its Miller capacitor and the pass gate, from the model fit | at most 300 kHz | 213.22 | fast | 203.06 | fast | met on the schematic |
| Undershoot for a 0.1 to 2 mA step with 2 us edges, 1 nF, slow process at 85 C and 1.7 V | at most 200 mV | 122.39 | slow temp=85 | 132.85 | slow temp=85 | met on the schematic |
| Enable to within 2% of final, 1 mA, 1 nF, slow process at 85 C and 1.7 V | at most 5 us | 2.9779 | slow temp=85 | 3.029 | slow temp=85 | met on the schematic |
| Enable to within 2% of final, 0.1 mA, 1 nF, slow process at 85 C and 1.7 V | at most 5 us | 3.6172 | slow temp=85 | 4.2366 | slow temp=85 | met on the schematic |
| Undershoot for a 0.1 to 2 mA step with 2 us edges, 1 nF, fast process at 85 C and 1.7 V | at most 200 mV | 106.12 | fast vdd=1.7 | 118.06 | fast vdd=1.7 | met on the schematic |
| Boost current available once settled, 0.1 and 2 mA, slow process at 85 C and 1.7 V | at most 1 uA | 0.0022703 | slow temp=85 | 0.0047168 | slow temp=85 | met on the schematic |

Reference alone, signoff/lias_reference.toml:

| Row | Limit | Schematic | Where | Extracted | Where | Status in the signing run |
|---|---|---|---|---|---|---|
| Bias current into the amplifier at IBAMP, settled after enable | at least 0.7, at most 1.4 uA | 1.3795 | fast | 1.3795 | fast | met |

Amplifier alone, signoff/lias_amplifier.toml:

| Row | Limit | Schematic | Where | Extracted | Where | Status in the signing run |
|---|---|---|---|---|---|---|
| Open-loop gain from INN to GATE at 1 Hz, gate held near 0.85 V, pass gate as load | at least 40 dB | 48.798 | fast | 48.799 | fast | met |

Divider alone, signoff/lias_divider.toml:

| Row | Limit | Schematic | Where | Extracted | Where | Status in the signing run |
|---|---|---|---|---|---|---|
| Output error that the FB tap's ratio error makes, VOUT at 1.2 V | at least -3, at most 3 mV | -0.23984 | fast sample 5 | 1.3049 | slow sample 10 | met |

Every locked row is met, and the three drawn blocks are signed off. Five rows of the project's
own stand in `signoff/pending`, which `make check` prints, with their reasons and best figures.
The light-load wake-up peak at the fast corner is 1.3005 V extracted against 1.3 V, and 1.444 V on
the supply ramp. Under mismatch the peak at the fast process reaches 1.507 V, and the wake-up at
the slow corner reaches 6.03 us at 1 mA and 5.17 us at 0.1 mA in a few of 30 samples. The design
failure notes in doc/failures.rst give their causes and the attempts made. The schematic run's
five samples of the peak reach only 1.307 V, but a run of `signoff sim --schematic` with ten
samples during the design reached 1.448 V, so most of that spread is the circuit's own and not
the extraction's.

The planted faults are all caught. The reference's start-up kick wired to the wrong node, in
its schematic and its layout alike, fails reference_startup. The Miller capacitor entered at
11 x 11 um units in place of 35 x 35 um in the schematic, which the layout script follows, raises
the amplifier's unity-gain frequency that the model fit prints about sevenfold and fails
amplifier_unity. The divider's layout with one strap missing between two units fails LVS.

The crossings of the specification's ranges were run outside CI with `make crossings` on the
present design, which writes doc/crossings.rst. The slow process at 85 C and 1.7 V left the
light-load wake-up less margin than the CI corners, so that case is the row
wakeup_light_slow_hot, beside the earlier crossing rows undershoot_slow_hot,
undershoot_fast_low_supply, boost_settled_slow_hot and wakeup_slow_hot. The other cases that the
record marks worse differ from the CI corners by under 2% of their margin, or are passives
crossings, which the locked corners cannot express.

The datasheet, doc/datasheet.rst, gives every row's worst figure with its corner and source,
the area of each block, the typical curves and the model's long records. The records themselves
are in doc/records.rst, made by `make records` on the model fitted at each corner, with a record
on the transistors that the adaptive bias loop rings down after load steps at 0.1, 0.5 and 2 mA.

## Sign-off

LIAS needs the `signoff` command, which is installed on the project's machines and is not part
of this repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`. The locked
limits and corners are copied unchanged into `signoff/lias.limits.toml` and
`signoff/corners.toml`.

| Configuration | Kind | What it judges |
|---|---|---|
| signoff/lias.toml | models | every locked row and the project's own rows on the whole regulator, with the drawn blocks extracted, the model bench against the transistors, the start-up fault and the Miller-capacitor fault |
| signoff/lias_reference.toml | analog | DRC, LVS and the reference's bias current |
| signoff/lias_amplifier.toml | analog | DRC, LVS and the amplifier's open-loop gain |
| signoff/lias_divider.toml | analog | DRC, LVS, the divider's ratio error under mismatch, and the layout fault |

signoff labels the rows of signoff/lias.toml "on the schematic" because the pass device and the
power-good comparator have no layout. Their reference, amplifier and divider are still the
extracted netlists of the drawn blocks.

## Using the repository

| Command | What it does |
|---|---|
| `make` | Makes the Python environment, compiles the behavioural model, writes the gm/ID and delay tables, prints the error budget, draws the layout, and runs every bench at typical with a table of figures |
| `make check` | Makes the Python environment and compiles the behavioural model where needed, runs the pytest tests, draws the layout, runs `signoff run` on every configuration in signoff/, runs every bench again on the schematic, prints both in one table a configuration, then prints signoff/pending |
| `make layout` | Writes build/gds/CELL.gds for the reference, amplifier and divider |
| `make crossings` | Runs each block's shortest bench and the top-level benches at the crossings and writes doc/crossings.rst (outside CI) |
| `python3 -m lias.hand tb/wakeup.sp --corner slow` | Runs one plain deck at one corner outside signoff (also `--vdd`, `--temp`, `--res`, `--seed`) |
| `LIAS_CORNER=dose python3 -m lias.benches refstart` | Runs a deck from tb/ through the dose step at one corner, as the dose and refstart benches do |
| `python3 -m lias.hand tb/reference_block.sp` | Runs a block bench (reference_block, amplifier_block, divider_block, power_good_block, amplifier) on its own |
| `signoff sim signoff/lias.toml loop --corner tt` | Runs one bench at one corner through signoff, with the drawn blocks extracted |
| `signoff extract signoff/lias_amplifier.toml lias_amplifier` | Matches one drawn block against its schematic in seconds |
| `make model` | Compiles model/lias.va with OpenVAF into build/model/lias.osdi |
| `python3 -m lias.model --corner tt` | Fits the model at one corner and compares its load step with the transistors' (`fit` stops after the fit) |
| `make records` | Runs the long records on the model at tt, slow and fast and the bias loop record on the transistors, and writes doc/records.rst, doc/psrr.png and doc/bias_loop.png (outside CI) |
| `python3 -m lias.plots wakeup wakeup_sink --jobs 1` | Remakes the named plots in doc/, or with no name all of them (wakeup, wakeup_sink, loadstep, loop, dose), with at most `--jobs` ngspice runs at a time (3 by default) |
| `python3 -m lias.datasheet --run "CI run of commit X"` | Writes the datasheet's characteristics and area tables from the sign-off output in build/signoff |

`make` and `make check` do all the set-up. They make a Python environment in build/venv with
the pinned versions of requirements.txt, and install into it again when that file changes. Every
Python step of the Makefile runs in it, and the Makefile puts build/venv/bin first on PATH, so
the command benches that `signoff` starts run in it too. They also compile model/lias.va with
OpenVAF into build/model/lias.osdi. To run the commands above outside make, put build/venv/bin
first on your PATH.

The machine must already have ngspice, the SKY130 kit under `PDK_ROOT`, Magic, netgen and
KLayout as `signoff` uses them, OpenVAF, `signoff`, GNU make and patch, and Python 3.11 with its
venv module. `.ci/run` installs make, patch and python3-venv, checks the tools, then runs
`make check`.

| Folder | Contents |
|---|---|
| cells/ | One subcircuit a block, and the top level |
| layout/ | The device shapes, one gdstk script a drawn block, and the layout pictures |
| tb/ | Plain ngspice benches, block benches, the decks of the command benches, and the model bench's fitting decks |
| lias/ | Error budget, tables, measurement code and its post scripts, dose step, bench runners, model fitting, records, crossings, results, plots and datasheet tables |
| model/ | The Verilog-A behavioural model |
| signoff/ | Configurations, locked limits and corners, and the pending list |
| doc/ | Datasheet, records, design review table, design failures, crossings record, plots |
| tests/ | pytest tests, cases written by the project, and the planted faults |

The dose corner is applied by `lias/dose.py`. It lists every pfet_01v8 in the netlists that
signoff hands a bench, the extracted ones among them, and in the top level, writes ngspice alter
lines that lower each one's delvto by 0.175 V on top of the kit's and mismatch's value and set
its mulu0 to 0.75, prints how many it altered, and fails when that differs from the count in the
netlist.

## References

- Design of radiation-tolerant linear regulators in a high-voltage 0.18 um technology
  (master's thesis, Politecnico di Torino, 2023), section 2.4, for the dose corner.
