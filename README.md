# ulutia

ulutia is the photodiode front end of a wrist-worn pulse-oximetry receiver in SKY130. It is a transimpedance amplifier with two ranges, 1 MΩ (high range) and 100 kΩ (low range), selected by the pin `range_lo`, for a 20 pF photodiode whose cathode is connected to `pd`. Photocurrent drawn out of `pd` raises `out` above the reference `vref` by I·R. Full scale is 0.9 µA in the high range and 9 µA in the low range, 0.9 V of swing in both. The supply is 1.62 V to 1.98 V and the junction temperature −40 °C to 105 °C.

The amplifier is a two-stage Miller opamp compensated for unity feedback, so either feedback network leaves it stable. The 1 MΩ resistor R1 closes the loop in both ranges. In the low range the force switch F2 adds R2 = R1/9 and Cf2 in parallel, inside the loop, and the output is sensed through S1 or S2, which carry no DC current. No switch resistance is in series with the gain.

The input clamp `ulutia_clamp` takes over `pd` when the output stage saturates. An NMOS follower from `vdd`, biased from `vbp` with its source just below `vref`, supplies the photocurrent beyond full scale, and a PMOS follower to `vss`, just above `vref`, sinks current forced into `pd`. Detectors on `oa` with hysteresis enable the followers only when `oa` comes near a rail, so no current set by `oa` reaches `pd` and the clamp is off within the swing.

```
            ibias (5 uA sunk by the bench)
              |
         +---------+ vbp
         |  bias   |---------+--------------------+
         +---------+         |                    |
                        +---------+  out1    +-----------+
  pd o--+----------inn--| input   |--------->| output    |--+-- oa
        |          inp--| stage   |          | stage, Cc |  |
  20 pF |           |   +---------+          +-----------+  |
  photo-|       vref|                                       |
  diode |     +-----------+ 2/9 VDD, MIM decoupled          |
        |     | reference |-------------------------o vref  |
        |     +-----------+                                 |
        |   +------------------ feedback -------------------+
        +---|  R1 = 18 Ru, Cf1        inn to oa            |
        |   |  F2 (force)             oa to s2             |
        |   |  R2 = 2 Ru, Cf2         s2 to inn            |
        |   |  S1 (sense, high range) oa to out            |
        |   |  S2 (sense, low range)  s2 to out            |
        |   |  inverter on range_lo                        |
        |   +-------------------------------------------------o out --> 2 pF sampler
        |   +----------------------------+
        +---|  clamp                     |<-- oa, vref, vbp
            |  NMOS follower from vdd    |
            |  PMOS follower to vss      |
            |  detectors on oa           |
            +----------------------------+
```

## Results

The table is written by `doc/results.py` (`make results`) from the last `signoff run signoff/ulutia.toml`, which `make test` runs. In that run each drawn leaf is simulated from its capacitance-only extraction, and every other block and the wires between the leaves (estimates in `ulutia_amp` and `ulutia`) from their schematic. The reference `ulutia_reference` is not drawn yet, which is why signoff reports the runs as schematic. The worst corner is over tt, slow_cold, slow_hot, fast_cold and fast_hot. Rows after the specification's are the project's own, and the input clamp's figures are its `overload` rows and the linearity headroom row.

<!-- results: written by doc/results.py from signoff run signoff/ulutia.toml -->

| Row | Bench | Extracted, tt | Extracted, worst | Limit |
|---|---|---|---|---|
| phase margin, unity feedback, 2 pF | `loop` | 66.5° | 63.5° (fast_hot) | at least 55° |
| bandwidth, 1 MΩ range | `ac` | 104.9 kHz | 76.7 kHz (slow_hot) | at least 30 kHz (stretch 50 kHz) |
| bandwidth, 100 kΩ range | `ac` | 308.6 kHz | 224.4 kHz (slow_hot) | at least 150 kHz |
| ratio of the transimpedances at 10 Hz | `ac` | 10.003 | 10.004 (fast_hot) | 9.7 to 10.3 |
| deviation from a straight line, 1 MΩ range, 1.62 V | `linearity` | 0.0004 %FS | 0.0022 %FS (slow_hot) | at most 0.5 %FS |
| input-referred noise, 10 Hz to 30 kHz, 1 MΩ range | `noise` | 28.2 pA (schematic 28.1 pA) | tt only | at most 50 pA (stretch 35 pA) |
| output offset, 3σ about the mean of 30 samples | `offset` | −3.30 mV to +3.88 mV | tt only | ±15 mV |
| supply current, dark | `supply` | 73.2 µA | tt only | at most 100 µA |
| pulse transimpedance, 1 MΩ range | `step` | 999.8 kΩ | 1182 kΩ (slow_hot), 835 kΩ (fast_cold) | 700 kΩ to 1300 kΩ |
| pulse transimpedance, 100 kΩ range | `step` | 99.92 kΩ | 118.2 kΩ (slow_hot), 83.4 kΩ (fast_cold) | 70 kΩ to 130 kΩ |
| pulse-train error, both ranges, after power-up | `channel` | 0.081 % | tt only | at most 5 % |
| model bandwidth against transistors, 1 MΩ range | `model` | 0.59 % | 0.59 % (tt) | at most 10 % |
| model bandwidth against transistors, 100 kΩ range | `model` | 1.74 % | 2.83 % (fast_hot) | at most 10 % |
| loop margin of the channel, 1 MΩ range | `tia_loop` | 74.9° | 70.1° (fast_hot) | at least 55° |
| loop margin of the channel, 100 kΩ range | `tia_loop` | 69.4° | 64.8° (fast_hot) | at least 55° |
| half-scale against full-scale pulse, 1 MΩ range | `step` | 0.0005 % | 0.0021 % (slow_hot) | at most 1 % |
| half-scale against full-scale pulse, 100 kΩ range | `step` | 0.026 % | 0.026 % (tt) | at most 1 % |
| F2 on-resistance over the swing | `switch` | 0.52 kΩ | 1.52 kΩ (slow_cold) | at most 2 kΩ |
| S1 and S2 on-resistance over the swing | `switch` | 2.17 kΩ | 6.82 kΩ (slow_cold) | at most 10 kΩ |
| off leakage into `s2`, 1 MΩ range | `switch` | 0.004 nA | 0.46 nA (fast_hot) | at most 1 nA |
| error 20 µs after a sag from 1.98 V to 1.62 V and after its recovery, 1 MΩ range | `sag` | 0.0072 % | 0.017 % (slow_hot) | at most 0.1 % |
| the same, 100 kΩ range | `sag` | 0.0075 % | 0.028 % (fast_cold) | at most 0.1 % |
| settling to 0.1 %FS after a 10 µs supply ramp, both ranges, dark and at full scale | `powerup` | 20.9 µs | 40.4 µs (slow_hot) | at most 40 µs |
| settling to 0.1 %FS after a change to the 1 MΩ range at 0.9 µA | `range` | 8.7 µs | 13.5 µs (slow_hot) | at most 15 µs |
| settling to 0.1 %FS after a change to the 100 kΩ range at 0.9 µA | `range` | 2.8 µs | 3.6 µs (slow_hot) | at most 5 µs |
| largest transfer from the supply source to `out − vref`, 1 MΩ range | `psr` | +4.7 dB | +6.1 dB (fast_hot) | stretch, at most 0 dB |
| the same, 100 kΩ range | `psr` | −10.1 dB | −8.6 dB (fast_hot) | stretch, at most 0 dB |

<!-- results end -->

The power-up row misses at slow_hot. In the 1 MΩ range at 0.9 µA the output settles 40.4 µs after the supply ramp (38.0 µs at slow_cold, 20.9 µs at tt, `powerup` bench on the extracted leaves, each corner run alone with `signoff sim`), because `inn` is lifted from 0 V through R1 while `oa` is saturated. The row stands in `signoff/pending`, so `signoff run signoff/ulutia.toml` ends SIGNOFF OPEN. The input clamp, which holds `pd` near `vref` while `oa` is saturated, is the fix. The two `psr` rows are stretch rows and gate nothing. The datasheet, `doc/datasheet.md`, gives the band in which the supply transfer exceeds 0 dB and the ripple that the rail may carry there. The corners that the five leave out and the 300-sample mismatch run are recorded in `doc/corners.md`.

## Running

    make sim
    make test

`make sim` simulates the whole channel at tt with the `channel` and `ac` benches and prints their figures and the rows that they hold, each as `met` or `missed`. Its last line is `Not a sign-off. Schematic of ulutia_reference; runs in build/signoff/ulutia.sim.channel+ac/spec`, because `signoff sim` never signs off. Two runs on an 8-core machine took 7.9 s and 9.2 s of CPU time (user and system), including the rebuild of the GDS, with the virtual environment already in place.

`make test` builds the GDS and the model, runs the pytest tests and then `signoff run` on every configuration in `signoff/`, each whole, and stops at the first configuration that fails. The last line of each configuration is its verdict, and only SIGNOFF PASS is signed off. The leaf configurations and `signoff/ulutia_schematic.toml` must end SIGNOFF PASS. `signoff/ulutia.toml` ends SIGNOFF OPEN while a row stands in the pending list, `signoff/pending`, which `.ci/run` prints after `make test`, and SIGNOFF OPEN means that every miss is on that list.

## Pins

| Pin | Direction | Function |
|---|---|---|
| `vdd` | supply | 1.62 V to 1.98 V |
| `vss` | supply | ground and substrate |
| `ibias` | bias | 5 µA drawn out of the pin biases the opamp and the clamp |
| `pd` | input | photodiode cathode, anode on `vss` |
| `out` | output | `vref` + I·R, for a 2 pF sampling capacitor behind 200 Ω |
| `vref` | output | 2/9 of `vdd` from a divider decoupled by 20 pF, a high-impedance node |
| `range_lo` | input | CMOS input on `vdd`, low selects 1 MΩ and high selects 100 kΩ |

## Operating conditions

| Quantity | Range |
|---|---|
| supply | 1.62 V to 1.98 V |
| junction temperature | −40 °C to 105 °C |
| bias | 5 µA into a sink that stops at 0 V |
| photodiode | 20 pF, cathode on `pd` |
| input current | 0 to 0.9 µA (1 MΩ range), 0 to 9 µA (100 kΩ range) |
| load on `out` | 2 pF behind 200 Ω |

## Use

The photodiode's cathode goes to `pd` and its anode to `vss`, with the `pd` wire kept short and away from `oa`, `out` and digital lines. A 5 µA sink on `ibias` biases the channel. `range_lo` is driven rail to rail from the channel's own `vdd` and must not float. The output is read as `out − vref`, so an ADC samples `out` differentially against `vref`, and nothing else may load `vref`. The datasheet gives the rules of that interface and the settling times to wait for after power-up, a range change and a step, at the worst corner.

## Model

`model/ulutia_tia.va` is a Verilog-A model of the whole channel with the pins of `ulutia`, compiled by OpenVAF. The opamp is a gain with two poles and a right-half-plane zero, an input capacitance and smooth output limits that follow the rails. The feedback network is R1 and Cf1, with R2 and Cf2 joined through switch conductances that `range_lo` sets by a smooth step, half of each resistor's body capacitance at each end, and the shunt capacitance of the switches. `vref` is 2/9 of the supply through the divider's resistance and capacitor. The model has no clamp, no offset and no noise.

The `model` bench (`benches/fit_model.py`, a command bench run as `python3 -m benches.fit_model`) fits every parameter at the corner that signoff sets, from simulations of the opamp, the feedback leaf and the reference through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. The decks it runs are under `benches/model/`, and the fits are in `model/measure.py`. It writes the parameters into its run folder (`params.json`, `params.spice`), runs the `ac` bench on the transistors and on the model (`model/substitute.py` puts the model in place of each `ulutia` instance), and prints both bandwidths and their difference. `make model-params` runs it at the five corners and `model/params.py` writes one `.model` card a corner into `model/fitted/`, for decks that include the compiled model. The fitted Cf1 is the MIM capacitance less a sixth of R1's body capacitance, as a distributed line gives, which `tests/test_model_fit.py` checks on a 40-section ladder. `tests/test_model.py` checks the compiled model against its own equations.

`make records` runs the long records on the model, with parameters from the `model` bench at tt, and keeps them in `doc/records.md`: a 2 s pulse-oximetry train with red, infrared and ambient phases, range changes and a 10% rail sag at each LED pulse, the linearity at 1.62 V, and a short train on both the model and the transistors.

The planted fault `miller_unit` leaves out the strap between the two Miller capacitor units' top plates, so Cc is one unit short. On a copy with the patch applied, the model's fitted gain-bandwidth moves from 3.78 MHz to 7.52 MHz (`model` bench, tt, extracted leaves) and the opamp's margin falls to 48.6° (`loop` bench, fast_hot), which fails the `phase_margin` row.

## Layout

`layout/ulutia_layout.py` draws the five leaves as shapes on the kit's layers with klayout.db, one GDS a leaf under `build/gds`, wired by straight segments placed by coordinates. Each leaf ties its own wells and substrate and labels its ports on metal. Each has a configuration of kind analog, `signoff/LEAF.toml`, that runs Magic's full DRC rules, the kit's KLayout deck, netgen LVS, a capacitance-only extraction and one row on the leaf alone at tt, slow_hot and fast_cold.

| Leaf | Matching | Area | Extracted wiring | Leaf row, worst of three corners |
|---|---|---|---|---|
| `ulutia_bias` | the diode as one mirror unit between two dummy units, one straight 240 µm resistor unit on the substrate, two 22 µm MIM units | 7064 µm² | 174 fF | diode VSG at 5 µA, 0.985 V at slow_hot (0.95 V to 1.3 V) |
| `ulutia_input_stage` | pair as a two-row common centroid (ABBA over BAAB) of 4-finger units with end dummies, in one n-well with the tail, whose two mirror units sit between two dummy units; NMOS mirror interdigitated with dummies | 3114 µm² | 494 fF | gm1, 81.9 µS at slow_hot (75 µS to 125 µS) |
| `ulutia_output_stage` | ten load mirror units in one row between two dummy units, the second stage beside them, Cc as two MIM units with their bottom plates on `oa` | 3761 µm² | 422 fF | stage current, 49.86 µA to 49.87 µA (47.5 µA to 52.5 µA) |
| `ulutia_feedback` | 20 resistor units in one row with R2 at the centre and a dummy at each end; 13 MIM units in a common centroid, the four of Cf1 at the corners of a square about a Cf2 unit at the centre, in a ring of dummies, top plates on `inn` | 35726 µm² | 370 fF | ratio error of the two ranges, 0.040 % at tt (at most 0.2 %) |
| `ulutia_clamp` | rows from a device table, each facing its own met3 tracks, with a met4 spine for a net on several rows; mirror units in two rows between dummy units; each offset resistor a chain of equal units; each PMOS follower and its replica in a well of its own on its source | 7822 µm² | 1150 fF | hold level at 127 µA each way, 0.230 V from `vref` at slow_hot (at most 0.25 V) |

The leaf rows were read from each leaf's bench run alone at tt, slow_hot and fast_cold with `signoff sim` on the extracted leaf. Every `vbp` mirror device (the bias diode, the two tail units and the ten load units) is one drawn unit of 32/2: two 16/2 fingers with the drain strip between them and a source strip at each side, gate bar below, as its own diffusion, and the schematics list the same two fingers. Each row of units has a dummy unit at each end with gate, source and drain on `vdd`, so every active unit has the same neighbours. The 10:1 ratio that sets the second stage's current therefore rests on one layout in three leaves. No replica diode is drawn beside the load row, because the output stage has no reference current of its own: a diode on `vbp` there would take part of the 5 µA from the bias diode, and any other connection would need a new port.

Magic extracts a 1.41 µm p+ poly body as `sky130_fd_pr__res_high_po_1p41` with l equal to the length of the resistor marker, so the schematic units carry that name. The layout script holds that length once, as `RESISTOR_LENGTH`. The clamp's offset resistors are chains of 0.69 µm units of one length, `CLAMP_RESISTOR_UNIT` (11.5 µm), six for the high side (69 µm) and three for the low side (34.5 µm), and its schematic lists the same units. The contact resistance of each unit puts the chains 8% and 6% above single devices of the same length (35.7 kΩ and 17.8 kΩ at tt), so a single device in the schematic would simulate low. Pictures of the five leaves are in `doc/layout_*.png`, drawn from the GDS by `doc/plot_layout.py`.

Five planted faults are patches to the layout script that `signoff` applies to a copy and builds with `make layout`. With the vias from Cf2's bottom-plate lines to `s2` left out, the low range's loop margin falls to 31.4° (`tia_loop`, fast_hot). With the switches drawn as standard-threshold devices, F2 reads 886 kΩ in mid-swing (`switch`, slow_cold). With the top link of the two R2 units drawn one unit to the left, the ratio of the ranges reads 1.82 (`ac`, slow_cold). With one Miller unit unconnected, the opamp's margin falls to 48.6° (`loop`, fast_hot). With the clamp's high detector replica drawn with its source on `vdd`, the NMOS follower stays enabled within the swing and the dark offset reads −324 mV ± 67 mV at 3σ (`offset`, tt). Each is caught by its row in `signoff run`.

## Verification

Each bench is a plain ngspice deck that loads the channel as it is used: a 20 pF photodiode with a forward-clamping junction and 1 GΩ of shunt, a 2 pF sampling capacitor behind 200 Ω, a supply through 5 Ω and 2 nH, the 5 µA reference with 100 MΩ (a sink that falls to zero at 0 V, so it never pulls `ibias` below ground while the rail rises), and the range pin driven through 1 kΩ with 2 ns edges. The loop benches (`loop`, `tia_loop`) use one copy of Tian's return-ratio formula, `benches/tian.inc`, which `tests/test_tian.py` checks against a two-pole loop with a known margin. No bench of `signoff/ulutia.toml` reads a device or a capacitor by name, because extracted devices are renumbered.

The noise row must also hold on the schematic leaves with their wire estimates (`design/wires`, written by `design/wires/estimates.py`). `signoff/ulutia_schematic.toml` holds that row, `noise_schematic`, and has no layout key, so signoff judges the schematic there. It reads 28.1 pA at tt (`signoff sim signoff/ulutia_schematic.toml noise --corner tt`).

Two make targets read devices by name and run on the schematic only, from `sweeps/design.toml`. `make noise-breakdown` prints the contribution of each block and each device. At tt the feedback resistors give 21.6 pA, the NMOS mirror 12.4 pA, the reference divider 10.8 pA and the input pair 7.2 pA of the 28.1 pA total. `make sizing` prints the Miller-compensation prediction of `model/sizing.py` (GBW, p2, the right-half-plane zero, the mirror doublet and the margin) beside the measured margin at every corner. On the schematic the prediction stays within 1.9° of the simulated margin at the five corners (63.5° simulated, 65.2° predicted at fast_hot).

## Reference filter

`vref` is 2/9 of VDD from nine 25 kΩ units, filtered by a MIM capacitor. The capacitor decides how the channel rides a rail sag. While `vref` moves, it drags `pd` and the photodiode's 20 pF with it, and that charging current flows through the feedback resistor, so `out − vref` dips by about R·Cpd·dvref/dt. A slow `vref` gives a small dip that lasts, and a fast one a large dip that is over soon. The sampler reads the channel some microseconds after each LED edge, and a long tail on the error corrupts more samples than a short spike, so the filter is made fast. With 20 pF the Thevenin corner is near 200 kHz, still above the 30 kHz noise band.

The filter was chosen with the first form of the `sag` bench, which dropped VDD from 1.8 V to 1.62 V in 1 µs at full scale, on the first cut's schematic leaves with the 2.5/6 mirror, in the high range.

| Reference capacitor | Dip at tt | Error 20 µs after, tt | Error 20 µs after, slow_hot | Noise at tt |
|---|---|---|---|---|
| 10 pF | 23.5% FS | 0.013% FS | 0.060% FS | 27.95 pA |
| 20 pF (chosen) | 20.5% FS | 0.014% FS | 0.070% FS | 27.93 pA |
| 40 pF (first cut) | 16.3% FS | 0.019% FS | 0.127% FS | 27.87 pA |
| 80 pF | 11.8% FS | 0.140% FS | 0.601% FS | 27.64 pA |

10 pF gains little over 20 pF at slow_hot and makes the dip larger, while 40 pF misses the 0.1% row at slow_hot. On the same cut the `channel` bench at tt settled after power-up in 14.7 µs with 20 pF against 24.8 µs with 80 pF. The present `sag` bench steps the rail over the whole supply range and back, and with 20 pF on the extracted leaves it reads 0.028% at worst (100 kΩ range, fast_cold).

## Commands

| Command | What it does |
|---|---|
| `make deps` | the virtual environment `build/venv` with the Python packages of `requirements.txt` (the klayout module and matplotlib among them); every target below needs it and makes it first |
| `make layout` | the five GDS files under `build/gds` |
| `make model` | the compiled model, `build/model/ulutia_tia.osdi` |
| `make sim` | the whole channel at tt: the `channel` and `ac` benches, with their figures |
| `make test` | the GDS, the model, the pytest tests, then `signoff run` on every configuration in `signoff/` |
| `make results` | the results tables of the README and the datasheet, from the last `signoff run signoff/ulutia.toml` |
| `make model-params` | the `model` bench at the five corners, and its parameter sets in `model/fitted/` |
| `make sizing`, `make noise-breakdown` | the sizing comparison at every corner and the noise of each device at tt, on the schematic (`sweeps/design.toml`) |
| `make crossings`, `make mismatch` | the runs recorded in `doc/corners.md` (`sweeps/crossings.toml`; `make mismatch-offset` runs the offset half) |
| `make records` | the long records on the model, written into `doc/records.md` (`sweeps/records.toml` for the transistor train) |
| `make datasheet` | the curves `doc/ds_*.png` of the datasheet, from the benches of the rows, the deck of `sweeps/datasheet.toml` and the offset samples of `make mismatch-offset`, and the layout pictures |
| `make layout-png` | the pictures `doc/layout_*.png` from the GDS |

The Makefile puts `build/venv/bin` first on `PATH`, so the command benches' `python3` is the environment's as well. `SIM_FLAGS` passes flags to every `signoff` line, for example `make datasheet SIM_FLAGS="-j 1"` on a shared machine. The layout script runs with `$PYTHON_EXE` where it is set, and with the environment's Python otherwise. CI runs `.ci/run`, which installs `make`, `patch` and `python3-venv`, checks the tools, calls `make test` and prints the pending list.

The project needs ngspice, OpenVAF, Magic, netgen and KLayout, the SKY130 PDK under `$PDK_ROOT`, and the sign-off tool `signoff`, which runs every bench at the five corners and holds each figure to the specification. Its last line is the verdict, and only a last line of SIGNOFF PASS is signed off.

## Files

| Folder | Content |
|---|---|
| `design/` | one hand-written SPICE subcircuit for each block (bias, input stage, output stage, feedback, reference, clamp), and the levels `ulutia_amp` and `ulutia` |
| `design/wires/` | the drawn leaves with their wire estimates, written by `estimates.py` for the schematic runs |
| `layout/` | the layout script |
| `benches/` | ngspice testbenches, one for each group of rows and one for each drawn leaf, the shared fixture (supply, reference current, photodiode, sampler) and Tian's formula; the `model` bench `fit_model.py` and its decks under `model/`; the deck of the settling curve of the datasheet under `datasheet/` |
| `model/` | the Verilog-A model, the measurement module, the long records, sizing code, the noise breakdown, the mismatch summary and `params.py` |
| `model/fitted/` | the model's parameter sets at the five corners, one `.model` card a corner, written by `make model-params` |
| `signoff/` | what CI signs off: `ulutia.toml` with the locked limits `ulutia.limits.toml` it includes, one configuration for each drawn leaf, `ulutia_clamp.toml` for the clamp, `ulutia_schematic.toml` for the noise row on the schematic leaves, and the pending list |
| `sweeps/` | configurations of the make targets, which no row of the sign-off reads: `crossings.toml`, `datasheet.toml`, `design.toml` and `records.toml` |
| `tests/` | pytest tests, their inputs and the planted faults |
| `doc/` | the datasheet with its curves and their script, the results script, the long records, the design review, the design failures, the corner and mismatch records, and the layout pictures with their script |
| `build/` | everything made: the virtual environment, the GDS, the compiled model and every signoff run; never committed |
