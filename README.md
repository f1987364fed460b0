# ulutia

ulutia is the photodiode front end of a wrist-worn pulse-oximetry receiver in SKY130. It is a transimpedance amplifier with two ranges, 1 MΩ (high range) and 100 kΩ (low range), selected by the pin `range_lo`, for a 20 pF photodiode whose cathode is connected to `pd`. Photocurrent drawn out of `pd` raises `out` above the reference `vref` by I·R. Full scale is 0.9 µA in the high range and 9 µA in the low range, 0.9 V of swing in both. The supply is 1.62 V to 1.98 V and the junction temperature −40 °C to 105 °C.

The amplifier is a two-stage Miller opamp compensated for unity feedback, so either feedback network leaves it stable. The 1 MΩ resistor R1 closes the loop in both ranges. In the low range the force switch F2 adds R2 = R1/9 and Cf2 in parallel, inside the loop, and the output is sensed through S1 or S2, which carry no DC current. No switch resistance is in series with the gain.

The PMOS side of F2 and of S2 is two halves in series, and in the high range a small NMOS holds the node between them at `vss`. A single PMOS with its gate on `vdd` leaks once `oa` comes within about 0.2 V of `vdd`, and that current reached `inn` through R2: at ff, resistors high, 105 °C and 1.62 V it moved the step at 105% of full scale 0.32 %FS off the line. The split halves leak into `vss` instead.

The input clamp `ulutia_clamp` holds `pd` within 0.25 V of `vref` when the loop can no longer hold it, in both directions and on edges of 100 ns. Two window amplifiers compare `pd` with levels 0.08 V below and 0.13 V above `vref`, the taps of a resistor chain whose centre a small OTA holds at `vref`, so the window follows `vref` and not the resistor corner. Below the low level one amplifier raises the gate of an NMOS follower from `vdd`, which supplies the photocurrent beyond full scale. Above the high level the other lifts the gate of an NMOS sink on `pd`, which takes current forced into `pd`. The sink's gate rides on `pd` through a diode, so it regulates like a follower. Within the swing both gates rest at `vss`. While `oa` sits at its upper rail a detector lifts the low level to about `vref` − 16 mV and presets the follower's gate short of conduction, so that a small excess is caught near `vref` and the release is quick. No current set continuously by `oa` reaches `pd`, and the clamp has no latch.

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
            |  window amplifiers on pd   |
            |  NMOS follower from vdd    |
            |  NMOS sink to vss          |
            |  rail detector on oa       |
            +----------------------------+
```

## Results

The table is written by `doc/results.py` (`make results`) from the last `signoff run signoff/ulutia.toml`, which `make test` runs. In that run each drawn leaf is simulated from its capacitance-only extraction, and every other block and the wires between the leaves (estimates in `ulutia_amp` and `ulutia`) from their schematic. The reference `ulutia_reference` is not drawn yet, which is why signoff reports the runs as schematic. The worst corner is over tt, slow_cold, slow_hot, fast_cold and fast_hot. Rows after the specification's are the project's own, and the input clamp's figures are its `overload`, `overload_fast` and `overload_moderate` rows and the linearity headroom row.

<!-- results: written by doc/results.py from signoff run signoff/ulutia.toml -->

| Row | Bench | tt | Worst | Limit |
|---|---|---|---|---|
| Amplifier phase margin, unity-gain feedback, 2 pF load | `loop` | 66.54 deg | 63.53 deg (fast_hot) | at least 55 deg |
| Closed-loop -3 dB bandwidth, 20 pF input, 1 Mohm range | `ac` | 105.2 kHz | 76.70 kHz (slow_hot) | at least 30 kHz |
| Closed-loop -3 dB bandwidth, 1 Mohm range (stretch) | `ac` | 105.2 kHz | 76.70 kHz (slow_hot) | at least 50 kHz |
| Closed-loop -3 dB bandwidth, 20 pF input, 100 kohm range | `ac` | 308.8 kHz | 224.5 kHz (slow_hot) | at least 150 kHz |
| Ratio of the two transimpedances at 10 Hz | `ac` | 10.00 | 10.00 (fast_hot) | 9.7 to 10.3 |
| Deviation from the endpoint line, 0 to 0.9 uA, 1 Mohm range, 1.62 V | `linearity` | 0.0003877 %FS | 0.001646 %FS (slow_hot) | at most 0.5 %FS |
| Input-referred noise, 10 Hz to 30 kHz, 1 Mohm range, from .noise | `noise` | 28.25 pA | tt only | at most 50 pA |
| Input-referred noise, 1 Mohm range (stretch) | `noise` | 28.25 pA | tt only | at most 35 pA |
| Output offset from the reference node, untrimmed, mean +/- 3 sigma | `offset` | −3.300 to 3.873 mV | tt only | −15 to 15 mV |
| Supply current, dark, taken from a transient | `supply` | 95.72 uA | tt only | at most 100 uA |
| Pulse transimpedance, full-scale pulse, 1 Mohm range | `step` | 999.8 kohm | 1182 kohm (slow_hot) | 700 to 1300 kohm |
| Pulse transimpedance, full-scale pulse, 100 kohm range | `step` | 99.92 kohm | 118.2 kohm (slow_hot) | 70 to 130 kohm |
| Worst pulse-height error against the nominal transimpedance, pulse train through both ranges | `channel` | 0.08147 % | tt only | at most 5 % |
| Model closed-loop bandwidth against the transistors, 1 Mohm range | `model` | 0.6170 % | 0.6580 % (slow_hot) | at most 10 % |
| Model closed-loop bandwidth against the transistors, 100 kohm range | `model` | 1.802 % | 2.876 % (fast_hot) | at most 10 % |
| Loop phase margin of the channel, 20 pF photodiode and 2 pF sampler, 1 Mohm range | `tia_loop` | 74.83 deg | 70.10 deg (fast_hot) | at least 55 deg |
| Loop phase margin of the channel, 20 pF photodiode and 2 pF sampler, 100 kohm range | `tia_loop` | 69.68 deg | 65.01 deg (fast_hot) | at least 55 deg |
| Half-scale pulse transimpedance against full scale, 1 Mohm range | `step` | 0.0004943 % | 0.001456 % (slow_hot) | at most 1 % |
| Half-scale pulse transimpedance against full scale, 100 kohm range | `step` | 0.02703 % | 0.02703 % (tt) | at most 1 % |
| Force switch F2 on-resistance, worst over oa from 0.3 V to VDD - 0.15 V | `switch` | 0.5349 kohm | 1.722 kohm (slow_cold) | at most 2 kohm |
| Sense switch S1 on-resistance, worst over the swing | `switch` | 2.171 kohm | 6.813 kohm (slow_cold) | at most 10 kohm |
| Sense switch S2 on-resistance, worst over the swing | `switch` | 2.223 kohm | 7.732 kohm (slow_cold) | at most 10 kohm |
| Off-switch leakage into s2 in the 1 Mohm range, oa and out at VDD - 0.2 V | `switch` | 0.01119 nA | 0.01706 nA (slow_hot) | at most 1 nA |
| Error of out - vref 20 us after a 1.98 V to 1.62 V sag in 1 us and after its recovery, full scale, 1 Mohm range | `sag` | 0.007067 % | 0.01500 % (slow_hot) | at most 0.1 % |
| Error of out - vref 20 us after a 1.98 V to 1.62 V sag in 1 us and after its recovery, full scale, 100 kohm range | `sag` | 0.006933 % | 0.02791 % (fast_cold) | at most 0.1 % |
| Settling of out - vref to 0.1 %FS after the end of a 10 us supply ramp, worst of both ranges dark and at full scale | `powerup` | 10.23 us | 16.92 us (slow_hot) | at most 40 us |
| Settling to 0.1 %FS after a change from the 100 kohm to the 1 Mohm range at 0.9 uA | `range` | 8.898 us | 13.61 us (slow_hot) | at most 15 us |
| Settling to 0.1 %FS after a change from the 1 Mohm to the 100 kohm range at 0.9 uA | `range` | 2.792 us | 4.018 us (slow_hot) | at most 5 us |
| Largest transfer from the supply source to out - vref, 1 Hz to 100 MHz, dark, 1 Mohm range | `psr` | 4.684 dB | 6.033 dB (fast_hot) | at most 0 dB |
| Largest transfer from the supply source to out - vref, 1 Hz to 100 MHz, dark, 100 kohm range | `psr` | −10.11 dB | −8.648 dB (fast_hot) | at most 0 dB |
| Largest voltage between two terminals of any device of F2, S1 and S2 during the overloads | `overload` | 1.799 V | 1.979 V (fast_hot) | at most 1.98 V |
| Largest excursion of pd from vref during the overloads | `overload` | 0.1557 V | 0.1627 V (fast_hot) | at most 0.25 V |
| Settling to 0.1 %FS after 10x full scale falls to half scale, 1 Mohm range | `overload` | 9.149 us | 13.98 us (slow_hot) | at most 15 us |
| Settling to 0.1 %FS after 10x full scale falls to half scale, 100 kohm range | `overload` | 2.608 us | 4.256 us (slow_hot) | at most 5 us |
| Swing of pd back past its clamped level once the overload is steady, as a share of the clamp step, both ranges and directions | `overload` | 0.06232 % | 0.1776 % (fast_cold) | at most 5 % |
| Largest voltage between two terminals of any device of F2, S1 and S2 during the overloads with 100 ns edges | `overload_fast` | 1.799 V | 1.979 V (fast_hot) | at most 1.98 V |
| Largest excursion of pd from vref during the overloads with 100 ns edges | `overload_fast` | 0.1940 V | 0.2100 V (fast_hot) | at most 0.25 V |
| Settling to 0.1 %FS after 10x full scale falls to half scale in 100 ns, 1 Mohm range | `overload_fast` | 9.514 us | 14.29 us (slow_hot) | at most 15 us |
| Settling to 0.1 %FS after 10x full scale falls to half scale in 100 ns, 100 kohm range | `overload_fast` | 2.812 us | 4.442 us (slow_hot) | at most 5 us |
| Peak-to-peak of pd and of oa in the settled part of each step of 1.2x, 2x, 4x and 7x full scale, as a share of the clamp step, both ranges and directions | `overload_moderate` | 0.001496 % | 1.159 % (slow_hot) | at most 5 % |
| Deviation of the step at 105% of full scale from the endpoint line through 0 and full scale, 1 Mohm range, 1.62 V | `linearity` | 9.732e−05 %FS | 0.004336 %FS (slow_hot) | at most 0.1 %FS |

<!-- results end -->

The two `psr` rows are stretch rows and gate nothing. The datasheet, `doc/datasheet.md`, gives the band in which the supply transfer exceeds 0 dB and the ripple that the rail may carry there. The corners that the five leave out and the 300-sample mismatch run are recorded in `doc/corners.md`.

## Running

    make sim
    make test

`make sim` simulates the whole channel at tt with the `channel` and `ac` benches and prints their figures and the rows that they hold, each as `met` or `missed`. Its last line is `Not a sign-off. Schematic of ulutia_reference; runs in build/signoff/ulutia.sim.channel+ac/spec`, because `signoff sim` never signs off. Two runs on an 8-core machine took 16.0 s and 16.1 s of CPU time (user and system) and 14 s of wall time, including the rebuild of the GDS, with the virtual environment already in place.

`make test` builds the GDS and the model, runs the pytest tests and then `signoff run` on every configuration in `signoff/`, each whole, and stops at the first configuration that fails. The last line of each configuration is its verdict, and only SIGNOFF PASS is signed off. The leaf configurations and `signoff/ulutia_schematic.toml` must end SIGNOFF PASS. `signoff/ulutia.toml` must end SIGNOFF PASS as well. A row not yet met would stand in the pending list, `signoff/pending`, which `.ci/run` prints after `make test`, and the configuration would then end SIGNOFF OPEN. The list is empty. On an 8-core machine `.ci/run` on a clean clone with an empty HOME took 5 min 14 s and 20.0 min of CPU time (user and system), with every configuration ending SIGNOFF PASS and no transient fallback noted.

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
| `ulutia_feedback` | 20 resistor units in one row with R2 at the centre and a dummy at each end; 13 MIM units in a common centroid, the four of Cf1 at the corners of a square about a Cf2 unit at the centre, in a ring of dummies, top plates on `inn` | 35726 µm² | 481 fF | ratio error of the two ranges, 0.040 % at tt (at most 0.2 %) |
| `ulutia_clamp` | rows from device tables, each facing its own met3 tracks with met4 spines; the `vbp` fingers as five mirror units between dummy units; each window pair side by side between dummies; the 22 resistor units in one row between dummy units; the window levels on tracks of their own beside a supply track, because a few femtofarads from `gn` or `gk` onto them make the window loops ring | 7301 µm² | 541 fF | hold level at 127 µA each way, 0.161 V from `vref` at fast_hot (at most 0.25 V); current into `pd` within the swing, 0.30 nA at fast_hot (at most 0.5 nA) |

The leaf rows come from each leaf's configuration in `signoff run` (`make test`) on the extracted leaf, at tt, slow_hot and fast_cold, and for the clamp at fast_hot as well. Every `vbp` mirror device (the bias diode, the two tail units and the ten load units) is one drawn unit of 32/2: two 16/2 fingers with the drain strip between them and a source strip at each side, gate bar below, as its own diffusion, and the schematics list the same two fingers. Each row of units has a dummy unit at each end with gate, source and drain on `vdd`, so every active unit has the same neighbours. The 10:1 ratio that sets the second stage's current therefore rests on one layout in three leaves. No replica diode is drawn beside the load row, because the output stage has no reference current of its own: a diode on `vbp` there would take part of the 5 µA from the bias diode, and any other connection would need a new port.

Magic extracts a 1.41 µm p+ poly body as `sky130_fd_pr__res_high_po_1p41` with l equal to the length of the resistor marker, so the schematic units carry that name. The layout script holds that length once, as `RESISTOR_LENGTH`. The clamp's resistors are one row of 28 equal `res_high_po_0p35` units of 23 µm, `CLAMP_RESISTOR_UNIT`, about 23.85 kΩ each at tt, between two dummy units: the window chain (two units above the centre tap, one between the tap and the low level, five below), the follower's gate load (sixteen) and the sink gate's series resistor (four). The window levels are ratios of these units, so the chain's matching sets them. Two short `res_high_po_0p69` devices sit at the ends of the row. Pictures of the five leaves are in `doc/layout_*.png`, drawn from the GDS by `doc/plot_layout.py`.

Six planted faults are patches to the layout script that `signoff` applies to a copy and builds with `make layout`. With the vias from Cf2's bottom-plate lines to `s2` left out, the low range's loop margin falls to 31.3° (`tia_loop`, fast_hot). With the switches drawn as standard-threshold devices, F2 reads 1371 kΩ in mid-swing (`switch`, slow_cold). With the top link of the two R2 units drawn one unit to the left, the ratio of the ranges reads 1.82 (`ac`, every corner). With one Miller unit unconnected, the opamp's margin falls to 48.6° (`loop`, fast_hot). With the gates of the clamp's low window pair drawn swapped, the follower latches on in the dark and the offset reads −388 mV (`offset`, tt). With the gate of the switch that lifts the low window level drawn on `vss`, `pd` must be lifted through R1 after a drawn overload and the recovery from 10× full scale with 100 ns edges takes 16.0 µs (`overload_fast`, slow_hot). Each is caught by its row in `signoff run`.

## Verification

Each bench is a plain ngspice deck that loads the channel as it is used: a 20 pF photodiode with a forward-clamping junction and 1 GΩ of shunt, a 2 pF sampling capacitor behind 200 Ω, a supply through 5 Ω and 2 nH, the 5 µA reference with 100 MΩ (a sink that falls to zero at 0 V, so it never pulls `ibias` below ground while the rail rises), and the range pin driven through 1 kΩ with 2 ns edges. The loop benches (`loop`, `tia_loop`) use one copy of Tian's return-ratio formula, `benches/tian.inc`, which `tests/test_tian.py` checks against a two-pole loop with a known margin. The overload benches `overload` (5 µs edges) and `overload_fast` (100 ns edges) share the netlist of their four cases, `benches/overload_cases.spice`, and the script of their figures, `benches/overload_figures.inc`, and differ only in the edge. `overload_moderate` holds 1.2×, 2×, 4× and 7× full scale for 60 µs each in both ranges and directions, and judges the peak-to-peak of `pd` and of `oa` over the last 6 µs of each step against the distance of `pd` from `vref` at 7×. An excess that the clamp does not take yet settles through R1 with R1 times the photodiode's capacitance, about 24 µs at slow_hot, so a shorter hold reads that drift rather than the settled state. No bench of `signoff/ulutia.toml` reads a device or a capacitor by name, because extracted devices are renumbered. Every operating point of `signoff run signoff/ulutia.toml` is found by gmin stepping, and signoff notes no transient fallback. The first clamp's disabled amplifiers and gates held by long pull-offs had no DC path, and several benches needed the fallback; every node of the present clamp has one, and its only positive feedback is a few millivolts of hysteresis in the rail detector, which rests off with `oa` inside the swing.

The noise row must also hold on the schematic leaves with their wire estimates (`design/wires`, written by `design/wires/estimates.py`). `signoff/ulutia_schematic.toml` holds that row, `noise_schematic`, and has no layout key, so signoff judges the schematic there. It reads 28.2 pA at tt (`signoff run signoff/ulutia_schematic.toml`).

The output swing is tightest at a crossing that the five corners leave out: ff with resistors and capacitors high, at 105 °C and 1.62 V, where full scale reads 1.08 V above `vref` and `oa` sits 0.12 V below `vdd` at 105% of full scale. `signoff/ulutia_crossing.toml` holds the specification's linearity row and `headroom_105` at that corner alone, on the extracted leaves. They read 0.0034 %FS and 0.0106 %FS (`signoff run signoff/ulutia_crossing.toml`).

Two make targets read devices by name and run on the schematic only, from `sweeps/design.toml`. `make noise-breakdown` prints the contribution of each block and each device. At tt the feedback resistors give 21.6 pA, the NMOS mirror 12.4 pA, the reference divider 10.9 pA, the input pair 7.2 pA and the clamp 0.04 pA of the 28.2 pA total. `make sizing` prints the Miller-compensation prediction of `model/sizing.py` (GBW, p2, the right-half-plane zero, the mirror doublet and the margin) beside the measured margin at every corner. On the schematic the prediction stays within 1.9° of the simulated margin at the five corners (63.5° simulated, 65.2° predicted at fast_hot).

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
| `signoff/` | what CI signs off: `ulutia.toml` with the locked limits `ulutia.limits.toml` it includes, one configuration for each drawn leaf, `ulutia_clamp.toml` for the clamp, `ulutia_schematic.toml` for the noise row on the schematic leaves, `ulutia_crossing.toml` for the linearity rows at the crossing that binds the output headroom, and the pending list |
| `sweeps/` | configurations of the make targets, which no row of the sign-off reads: `crossings.toml`, `datasheet.toml`, `design.toml` and `records.toml` |
| `tests/` | pytest tests, their inputs and the planted faults |
| `doc/` | the datasheet with its curves and their script, the results script, the long records, the design review, the design failures, the corner and mismatch records, and the layout pictures with their script |
| `build/` | everything made: the virtual environment, the GDS, the compiled model and every signoff run; never committed |
