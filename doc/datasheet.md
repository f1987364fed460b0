# ulutia datasheet

ulutia is a transimpedance amplifier for the photodiode of a wrist-worn pulse oximeter, in SKY130. It converts the photocurrent drawn out of `pd` into a voltage above the reference `vref`, with 1 MΩ in the high range and 100 kΩ in the low range, selected by the pin `range_lo`. Full scale is 0.9 µA in the high range and 9 µA in the low range, which puts `out` 0.9 V above `vref` in either range. The amplifier is a two-stage Miller opamp. The 1 MΩ feedback resistor stays in the loop in both ranges, and the low range adds 111 kΩ and its capacitor through a force switch inside the loop, while the output is sensed through switches that carry no DC current, so no switch resistance is in series with the gain.

## Pins

| Pin | Direction | Function |
|---|---|---|
| `vdd` | supply | 1.62 V to 1.98 V |
| `vss` | supply | ground, substrate |
| `ibias` | bias | a 5 µA current drawn out of the pin biases the opamp; the pin sits about 1.15 V below `vdd` at tt |
| `pd` | input | photodiode cathode, the anode on `vss`; held at `vref` by the loop |
| `out` | output | `vref` + I·R; drives a 2 pF sampling capacitor behind 200 Ω |
| `vref` | output | 2/9 of `vdd` (0.40 V at 1.8 V) from a divider with a 39 kΩ source resistance and 20 pF on chip, so a high-impedance node |
| `range_lo` | input | CMOS level; low selects 1 MΩ, high selects 100 kΩ |

## Operating conditions

| Quantity | Range |
|---|---|
| supply | 1.62 V to 1.98 V, with sags of 10% at the LED pulses |
| junction temperature | −40 °C to 105 °C |
| bias current | 5 µA into an external sink |
| photodiode | 20 pF, cathode on `pd` |
| load | 2 pF behind 200 Ω |
| input current | 0 to 0.9 µA (high range), 0 to 9 µA (low range) |

## Characteristics

Every figure below comes from `signoff run signoff/ulutia.toml` on the design as committed with this datasheet, unless another run is named. In that run the four drawn leaves (bias, input stage, output stage, feedback) are simulated from their capacitance-only extraction, and the reference and the wires between the leaves from their schematic with estimated wire loads, which the Source column calls extracted leaves. The model rows compare the model with those netlists. The worst corner is over tt, slow_cold, slow_hot, fast_cold and fast_hot (corner definitions in `signoff/ulutia.limits.toml`). Rows marked tt are judged at the typical corner only.

| Characteristic | Bench | tt | Worst corner | Limit | Source |
|---|---|---|---|---|---|
| opamp phase margin, unity feedback, 2 pF | `loop` | 66.5° | 63.5° (fast_hot) | at least 55° | extracted leaves |
| bandwidth, 1 MΩ range, 20 pF photodiode | `ac` | 104.9 kHz | 76.7 kHz (slow_hot) | at least 30 kHz (stretch 50 kHz) | extracted leaves |
| bandwidth, 100 kΩ range | `ac` | 308.6 kHz | 224.4 kHz (slow_hot) | at least 150 kHz | extracted leaves |
| ratio of the transimpedances at 10 Hz | `ac` | 10.003 | 10.004 (fast_hot) | 9.7 to 10.3 | extracted leaves |
| deviation from a line, 0 to 0.9 µA, 1 MΩ range, 1.62 V | `linearity` | 0.0004 %FS | 0.0022 %FS (slow_hot) | at most 0.5 %FS | extracted leaves |
| input-referred noise, 10 Hz to 30 kHz, 1 MΩ range | `noise` | 28.2 pA | tt | at most 50 pA (stretch 35 pA) | extracted leaves |
| the same on the schematic leaves with wire estimates | `noise`, `make noise-schematic` | 28.1 pA | tt | at most 50 pA | schematic |
| output offset, 3σ about the mean, 30 samples | `offset` | −3.30 mV to +3.88 mV | tt | ±15 mV | extracted leaves |
| supply current, dark | `supply` | 73.2 µA | tt | at most 100 µA | extracted leaves |
| pulse transimpedance, 1 MΩ range | `step` | 999.8 kΩ | 835 kΩ (fast_cold) to 1182 kΩ (slow_hot) | 700 kΩ to 1300 kΩ | extracted leaves |
| pulse transimpedance, 100 kΩ range | `step` | 99.92 kΩ | 83.4 kΩ (fast_cold) to 118.2 kΩ (slow_hot) | 70 kΩ to 130 kΩ | extracted leaves |
| pulse-train error after power-up, both ranges | `channel` | 0.081% | tt | at most 5% | extracted leaves |
| channel loop margin, 1 MΩ range | `tia_loop` | 74.9° | 70.1° (fast_hot) | at least 55° | extracted leaves |
| channel loop margin, 100 kΩ range | `tia_loop` | 69.4° | 64.8° (fast_hot) | at least 55° | extracted leaves |
| half-scale against full-scale pulse, 1 MΩ range | `step` | 0.0005% | 0.0021% (slow_hot) | at most 1% | extracted leaves |
| half-scale against full-scale pulse, 100 kΩ range | `step` | 0.026% | 0.026% (tt) | at most 1% | extracted leaves |
| F2 on-resistance over the swing | `switch` | 0.52 kΩ | 1.52 kΩ (slow_cold) | at most 2 kΩ | extracted feedback leaf |
| S1 on-resistance over the swing | `switch` | 2.17 kΩ | 6.81 kΩ (slow_cold) | at most 10 kΩ | extracted feedback leaf |
| S2 on-resistance over the swing | `switch` | 2.17 kΩ | 6.82 kΩ (slow_cold) | at most 10 kΩ | extracted feedback leaf |
| off leakage into `s2`, 1 MΩ range | `switch` | 0.004 nA | 0.46 nA (fast_hot) | at most 1 nA | extracted feedback leaf |
| error 20 µs after a sag from 1.98 V to 1.62 V and its recovery, 1 MΩ range | `sag` | 0.0072% | 0.017% (slow_hot) | at most 0.1% | extracted leaves |
| the same, 100 kΩ range | `sag` | 0.0075% | 0.028% (fast_cold) | at most 0.1% | extracted leaves |
| model bandwidth against the transistors, 1 MΩ range | `model` | 0.59% | 0.59% (tt) | at most 10% | model and extracted leaves |
| model bandwidth against the transistors, 100 kΩ range | `model` | 1.74% | 2.83% (fast_hot) | at most 10% | model and extracted leaves |

The last nine rows before the model rows are the project's own, added to the specification's. The switch rows come from the feedback leaf alone, driven at its pins. Over 300 fixed-seed samples at tt (`make mismatch-offset`) the offset has a mean of 0.64 mV and a σ of 1.15 mV, so 3σ about the mean spans −2.80 mV to +4.09 mV. The offset is read in the dark and includes the 0.4 nA that the bench photodiode's 1 GΩ shunt draws at `vref`, 0.4 mV in the 1 MΩ range.

Further figures at tt, from the runs of `make datasheet` on the same netlists:

| Characteristic | 1 MΩ range | 100 kΩ range |
|---|---|---|
| settling of the 2 pF sampler to 0.1% after a full-scale step | 9.2 µs | 3.3 µs |
| settling after a range change under 0.9 µA, to 0.9 mV | 8.7 µs (to 1 MΩ) | 2.8 µs (to 100 kΩ) |
| undershoot below the new level after a change to 100 kΩ under 0.9 µA | | 36.7 mV (28.8 mV at slow_hot, 41.5 mV at fast_cold, `channel`) |
| dip of `out − vref` during a sag from 1.98 V to 1.62 V in 1 µs, full scale | 47.5 %FS | 8.3 %FS |
| supply to `out − vref`, 1 kHz, dark | −31.8 dB | −52.0 dB |
| supply to `out − vref`, largest | +4.7 dB near 120 kHz | −10.1 dB near 250 kHz |
| input-referred noise density at 4 kHz | 141 fA/√Hz | |
| opamp gain and unity-gain frequency, unity feedback, 2 pF | 75.4 dB, 3.72 MHz | |
| channel loop crossing | 322 kHz | 892 kHz |

## Curves

Each curve is drawn by `doc/plot_datasheet.py` from the runs of `make datasheet`. Most come from the benches of the rows, which write their curves into their run folders (`signoff sim signoff/ulutia.toml BENCH`), and two from decks of their own under `benches/datasheet/` (`signoff sim signoff/datasheet.toml BENCH`), which load the channel with the same fixture. All are at tt on the extracted leaves with the reference schematic, except where a caption says otherwise.

![Transimpedance against frequency](ds_zt.png)

Transimpedance against frequency in both ranges at the five corners, with the 20 pF photodiode and the 2 pF sampler. The legend gives each −3 dB bandwidth. Run: `ac` at tt, slow_cold, slow_hot, fast_cold and fast_hot.

![Loop gain and phase](ds_loop.png)

Loop gain by Tian's method (`benches/tian.inc`), of the opamp in unity feedback with 2 pF and of the whole channel in both ranges, with the photodiode and the sampler in place. The dots mark the crossings. Runs: `loop` and `tia_loop`.

![Input-referred current noise density](ds_noise.png)

Input-referred current noise density of the 1 MΩ range, with the row's band shaded. Flicker noise leads below about 300 Hz and the feedback resistor in the middle of the band. Above about 20 kHz the density rises, because the opamp's voltage noise drives current into the photodiode's 20 pF. Run: `noise`.

![Pulse response and range change](ds_pulse.png)

Full-scale pulses of 40 µs with 100 ns edges in both ranges (left, run `step`), and 0.9 µA held while `range_lo` goes high at 400 µs and low at 420 µs, with 2 ns edges through 1 kΩ (right, the end of the `channel` run after power-up and its pulse train).

![Response to a rail sag](ds_sag.png)

`out − vref` at full scale while the supply source falls from 1.98 V to 1.62 V in 1 µs and comes back. The sag moves `vref`, `pd` follows it, and the photodiode's charge flows through the feedback, so the output dips and recovers with the closed-loop time constant of the range. The lower panel shows the 0.1 %FS band and the read points 20 µs after each edge. Run: `sag`.

![Linearity error](ds_linearity.png)

Deviation of the DC output of the 1 MΩ range from the line through its end points, 0 to 0.9 µA in 10 nA steps, at 1.62 V. Run: `linearity` at tt, which the row runs at 1.62 V.

![Offset histogram](ds_offset.png)

Offset of `out` from `vref` in the dark over 300 fixed-seed mismatch samples. Run: `signoff sim signoff/ulutia.toml offset --corner tt --samples 300` (`make mismatch-offset`).

![Supply to output](ds_psr.png)

Transfer from the supply source, ahead of the fixture's 5 Ω and 2 nH, to `out − vref` with the photodiode dark. Below the closed-loop bandwidth it rises at 20 dB a decade, because `vref` carries 2/9 of the ripple and the photodiode's 20 pF, which follows `vref`, is charged through the feedback resistor. Run: `ds_psr` of `signoff/datasheet.toml`.

![Settling of the sampler](ds_settle.png)

Voltage on the 2 pF hold capacitor behind 200 Ω after a full-scale step, with the 0.1% band. Run: `ds_settle` of `signoff/datasheet.toml`.

## Model

`model/ulutia_tia.va` stands for the whole channel with the pins of `ulutia`, for system simulation and long records. It compiles with OpenVAF (`make model` writes `build/model/ulutia_tia.osdi`) and loads in ngspice with `pre_osdi`. The opamp is a gain A0 with poles p1 and p2 and a right-half-plane zero z, driven by `vref − pd`, followed by smooth limits at `vlo` above `vss` and `vhi` below `vdd` and an output resistance. R1 and Cf1 join `pd` and `oa` in both ranges, R2 and Cf2 join `pd` and `s2`, and F2, S1 and S2 are conductances that `range_lo` sets through a smooth step at half the supply. Half of each resistor's body capacitance sits at each of its ends. `vref` is 2/9 of the supply through the divider's resistance and capacitor, so a sagging rail reaches the output as on the transistors. The model has no offset and no noise.

The `model` bench (`benches/model.py`) fits the parameters at the corner that signoff sets. It simulates the opamp as a transimpedance stage loaded by the sampler and reads A0, p1, p2 and z from its gain, the input capacitance from its input admittance and the output limits from a DC sweep. It simulates the feedback leaf alone at the dark operating point in both ranges and reads R1 and the effective Cf1 from the admittance between `inn` and `oa`, R2 and Cf2 from the difference between the ranges, and the shunt capacitances and switch resistances. It reads the reference's ratio, resistance and capacitance in the same way. It then runs the `ac` bench on the transistors and on the model and prints both bandwidths and their difference. The fit runs through `model/measure.py`, which `tests/test_model_fit.py` checks on a distributed feedback resistor, a two-stage Miller amplifier and garbled input, and `tests/test_model.py` checks the compiled model against its own equations.

| Parameter | tt | Meaning |
|---|---|---|
| `a0` | 6236 (75.9 dB) | opamp DC gain, loaded by the sampler |
| `p1`, `p2` | 607 Hz, 16.6 MHz | opamp poles, so 3.78 MHz of gain-bandwidth |
| `z` | 19.3 MHz | right-half-plane zero |
| `cin` | 0.70 pF | opamp input capacitance |
| `r1`, `cf1` | 1.000 MΩ, 1.93 pF | high-range feedback, Cf1 net of the resistor body |
| `r2`, `cf2` | 111.1 kΩ, 4.50 pF | added in the low range |
| `cb1` | 0.71 pF | body capacitance of R1 |
| `ron_force`, `ron_sense` | 78 Ω, 469 Ω | F2 and the larger of S1 and S2 at the dark operating point |
| `kref`, `rref`, `cref` | 0.2222, 38.9 kΩ, 20.0 pF | reference |
| `vlo`, `vhi` | 11 mV, 2 mV | output limits from the rails, with 1 MΩ of load |
| `rout`, `vcorner`, `vswitch`, `roff` | 100 Ω, 20 mV, 30 mV, 1 TΩ | not fitted: output resistance, width of the limits' corners, width of the range step, off switches |

The parameters above come from `make records` (`build/records/model_tt/params.json`, fitted by `signoff sim signoff/ulutia.toml model --corner tt`). The model agrees with the transistors within 0.6% in the bandwidth of the 1 MΩ range and within 2.9% in the 100 kΩ range at every corner (rows above), and within 0.04% in the transimpedance at 10 Hz at every corner (`zt_error_high_pct` and `zt_error_low_pct`, printed by the same bench). On the short pulse train of `doc/records.md` its samples differ from the transistors' by at most 0.022 %FS.

The long records of `make records` (a 2 s pulse-oximetry train with range changes and a rail sag at each LED pulse, and the linearity at 1.62 V on the model) are kept in `doc/records.md`.

## Layout

The four leaves are drawn by `layout/ulutia_layout.py` and each passes Magic DRC, the kit's KLayout deck and netgen LVS in its own configuration (`signoff/LEAF.toml`). The reference is not drawn yet, and the leaves are not yet assembled into one cell.

| Leaf | Area |
|---|---|
| `ulutia_bias` | 7064 µm² |
| `ulutia_input_stage` | 3114 µm² |
| `ulutia_output_stage` | 3761 µm² |
| `ulutia_feedback` | 35726 µm² |

![Bias](layout_ulutia_bias.png)
![Input stage](layout_ulutia_input_stage.png)
![Output stage](layout_ulutia_output_stage.png)
![Feedback network](layout_ulutia_feedback.png)

Pictures drawn by `doc/plot_layout.py` from the GDS of `make layout`.
