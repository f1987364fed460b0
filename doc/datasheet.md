# ulutia datasheet

ulutia is a transimpedance amplifier for the photodiode of a wrist-worn pulse oximeter, in SKY130. It converts the photocurrent drawn out of `pd` into a voltage above the reference `vref`, with 1 MΩ in the high range and 100 kΩ in the low range, selected by the pin `range_lo`. Full scale is 0.9 µA in the high range and 9 µA in the low range, which puts `out` 0.9 V above `vref` in either range. The amplifier is a two-stage Miller opamp. The 1 MΩ feedback resistor stays in the loop in both ranges, and the low range adds 111 kΩ and its capacitor through a force switch inside the loop, while the output is sensed through switches that carry no DC current, so no switch resistance is in series with the gain. Above full scale, and when current is forced into `pd`, the input clamp holds `pd` near `vref` from `pd` itself, with an NMOS follower and an NMOS sink whose gates two window amplifiers drive.

## Pins

| Pin | Direction | Function |
|---|---|---|
| `vdd` | supply | 1.62 V to 1.98 V |
| `vss` | supply | ground, substrate |
| `ibias` | bias | a 5 µA current drawn out of the pin biases the opamp and the clamp |
| `pd` | input | photodiode cathode, the anode on `vss`, held at `vref` by the loop |
| `out` | output | `vref` + I·R through a sense switch (ADC interface) |
| `vref` | output | 2/9 of `vdd` (0.40 V at 1.8 V) from a divider decoupled on chip, a high-impedance node (ADC interface) |
| `range_lo` | input | CMOS input on `vdd`, low for 1 MΩ and high for 100 kΩ (Range pin) |

The bias diode holds `ibias` 1.10 V below `vdd` at tt, 0.985 V at slow_hot and 1.19 V at fast_cold (`leaf_bias` bench on the extracted bias leaf, run alone at each of the three corners).

## Operating conditions

| Quantity | Range |
|---|---|
| supply | 1.62 V to 1.98 V, with sags of 10% at the LED pulses |
| junction temperature | −40 °C to 105 °C |
| bias current | 5 µA into an external sink that stops at 0 V |
| photodiode | 20 pF, cathode on `pd` |
| load on `out` | 2 pF behind 200 Ω, no DC load |
| load on `vref` | none beyond a MOS gate (ADC interface) |
| input current | 0 to 0.9 µA (high range), 0 to 9 µA (low range) |

## Characteristics

The table is written by `doc/results.py` (`make results`) from the last `signoff run signoff/ulutia.toml`. In that run each drawn leaf is simulated from its capacitance-only extraction, and every other block and the wires between the leaves from their schematic with estimated wire loads. The reference is not drawn yet. The model rows compare the model with those netlists. The worst corner is over tt, slow_cold, slow_hot, fast_cold and fast_hot (corner definitions in `signoff/ulutia.limits.toml`). Rows after the specification's are the project's own, and the input clamp's figures are its `overload` rows and the linearity headroom row.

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

The switch rows come from the feedback leaf alone, driven at its pins. Over 300 fixed-seed samples at tt (`make mismatch-offset`) the offset has a mean of 0.64 mV and a σ of 1.15 mV, so 3σ about the mean spans −2.80 mV to +4.08 mV. The offset is read in the dark and includes the 0.4 nA that the bench photodiode's 1 GΩ shunt draws at `vref`, 0.4 mV in the 1 MΩ range.

### At each corner

Noise and supply current are rows at tt only. The figures below come from the `noise` and `supply` benches of `signoff/ulutia.toml`, each run alone at each corner (`signoff sim signoff/ulutia.toml supply --corner slow_hot`), on the extracted leaves with the reference schematic.

| Corner | Supply current, dark | Input-referred noise, 1 MΩ range | Input-referred noise, 100 kΩ range |
|---|---|---|---|
| tt | 95.7 µA | 28.2 pA | 119.0 pA |
| slow_cold | 92.7 µA | 24.1 pA | 98.5 pA |
| slow_hot | 93.2 µA | 30.5 pA | 117.1 pA |
| fast_cold | 99.1 µA | 26.2 pA | 119.0 pA |
| fast_hot | 98.6 µA | 32.9 pA | 141.9 pA |

The supply current is the average drawn from the supply source in the dark, and includes the 5 µA that leaves through `ibias`. The noise is integrated from 10 Hz to 30 kHz. On the schematic leaves with their wire estimates the 1 MΩ range reads 28.2 pA at tt (`signoff run signoff/ulutia_schematic.toml`).

## Input clamp

Above full scale the output stage saturates and the feedback can no longer hold `pd`. The clamp then holds it from `pd` itself. Two window amplifiers compare `pd` with levels 0.08 V below and 0.13 V above `vref`. The levels are taps of a resistor chain whose centre a small OTA holds at `vref`, so the window scales with `vref` and not with the resistor corner. Below the low level an NMOS follower from `vdd` supplies the photocurrent beyond full scale. Above the high level an NMOS sink takes current forced into `pd`, such as an overshooting trial of an ambient-cancellation DAC. Within the swing both gates rest at `vss`. While `oa` sits within 49 mV to 73 mV of `vdd`, a detector lifts the low level to about `vref` − 10 mV and presets the follower's gate short of conduction, so that a small excess is caught near `vref` and the channel recovers sooner. The detector has 4 mV to 10 mV of hysteresis, so a steady overload at its threshold does not toggle it. No current set continuously by `oa` reaches `pd`. The clamp draws about 22 µA from `vdd` at tt, which the supply row includes.

| Figure | tt | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|
| `pd` below `vref` with 127 µA drawn out, `oa` at its upper rail | 72 mV | 74 mV | 66 mV | 77 mV |
| `pd` above `vref` with 127 µA forced in, `oa` at its lower rail | 148 mV | 144 mV | 156 mV | 161 mV |
| current into `pd` within the swing, `pd` at `vref` and `vref` ± 70 mV | 0.005 nA | 0.22 nA | 0.003 nA | 0.30 nA |

These come from `leaf_clamp` of `signoff run signoff/ulutia_clamp.toml` on the extracted clamp, with `vref` at 2/9 of the supply. In the channel, at 10× full scale, `pd` sits 62 mV below `vref` in the 1 MΩ range and 70 mV below in the 100 kΩ range at tt, and 127 LSB pushed in holds it 141 mV and 148 mV above (`overload`). With 100 ns edges `pd` moves at most 0.210 V from `vref` (`overload_fast`, fast_hot), and steady overloads of 1.2×, 2×, 4× and 7× full scale hold `pd` and `oa` within 1.2% of the clamp step (`overload_moderate`). The rows in the table of characteristics give these at every corner.

Three limits stand outside the rows. With `pd` 70 mV below `vref` at 1.62 V, ff and 105 °C, the clamp draws 0.64 nA with the resistors high and about 0.5 nA with them low, because at 1.62 V the low level lies only 2 mV below that point (`leaf_clamp` at those crossings with `signoff sim`). The range must not change while `oa` sits at a rail: `s2` then floats on R2 and Cf2 and passes a rail by up to 0.11 V (schematic review of the clamp, Q5). After current pushed into `pd` falls away, the 1 MΩ range takes 16 µs to 17 µs to settle at the slow corners, because no detector on the lower rail moves the high level (review Q8).

## Timing

The times run from the event until `out − vref` stays within 0.1% of full scale (0.9 mV) of its final level, and for the step until the hold capacitor stays within 0.1% of the step. The sag rows give the error left 20 µs after each edge. The step on the hold capacitor comes from `ds_settle` run alone at each corner with `signoff sim`, and the other rows from `signoff run signoff/ulutia.toml`, all on the extracted leaves with the reference schematic.

| Event | Range | tt | Worst corner | Bench |
|---|---|---|---|---|
| full-scale step, 100 ns edge, on the 2 pF hold capacitor | 1 MΩ | 9.1 µs | 13.6 µs (slow_hot) | `ds_settle` of `sweeps/datasheet.toml` |
| | 100 kΩ | 3.3 µs | 4.8 µs (slow_hot) | `ds_settle` |
| range change at 0.9 µA | to 1 MΩ | 8.9 µs | 13.6 µs (slow_hot) | `range` |
| | to 100 kΩ | 2.8 µs | 4.0 µs (slow_hot) | `range` |
| supply ramp from 0 V in 10 µs, from the end of the ramp, dark and at full scale | both | 10.2 µs | 16.9 µs (slow_hot) | `powerup` |
| rail sag from 1.98 V to 1.62 V in 1 µs and back, error 20 µs after each edge | 1 MΩ | 0.0071% FS | 0.015% FS (slow_hot) | `sag` |
| | 100 kΩ | 0.0069% FS | 0.028% FS (fast_cold) | `sag` |
| overload of 10× full scale for 100 µs falling to half scale, 5 µs edges | 1 MΩ | 9.1 µs | 14.0 µs (slow_hot) | `overload` |
| | 100 kΩ | 2.6 µs | 4.3 µs (slow_hot) | `overload` |
| the same with 100 ns edges | 1 MΩ | 9.5 µs | 14.3 µs (slow_hot) | `overload_fast` |
| | 100 kΩ | 2.8 µs | 4.4 µs (slow_hot) | `overload_fast` |

A range change does not settle monotonically. After a change to the 100 kΩ range the output falls below its new level by 36.1 mV at tt and 57.3 mV at fast_hot. After a change back it first dips by 11.3 mV at tt and 11.4 mV at fast_hot, and then rises with at most 3.9 mV of overshoot (fast_hot). The power-up figure is the worst of four channels. At slow_hot the 1 MΩ range settles in 14.9 µs dark and 16.9 µs at 0.9 µA, and the 100 kΩ range within 6.1 µs. During the sag `out − vref` dips by 47.2% FS at tt and 52.0% FS at fast_hot in the 1 MΩ range, and by 8.3% FS and 9.2% FS in the 100 kΩ range. These figures come from the same run.

## ADC interface

The signal is `out − vref`. `vref` is 2/9 of the supply and follows it, with its ripple, and `out` follows `vref`, so an ADC must sample `out` differentially against `vref`. Sampled against ground, the output would carry 2/9 of every movement of the supply.

`vref` is the tap of the divider. Its source resistance is 32.5 kΩ (fast_cold) to 46.0 kΩ (slow_hot) with 17.8 pF to 22.4 pF to `vss`, as the `model` bench fits it at the five corners (`rref` and `cref`, Model). The loop holds `pd` at `vref`, so a current drawn from `vref`, or a charge that a sampling capacitor takes from it, moves `pd` and charges the photodiode's 20 pF through the feedback resistor, and the error appears in `out − vref` as a rail sag's does. No bench loads `vref` beyond the opamp's input and a 30 fF wire estimate, so the figures of this datasheet hold only for an ADC input on `vref` that draws no current and takes no charge, such as a MOS gate or a buffer. A switched-capacitor input must reach `vref` through a buffer.

`out` is taken from the amplifier output through the sense switch S1 (1 MΩ range) or S2 (100 kΩ range), outside the loop. Their on-resistance reaches 7.7 kΩ at slow_cold (`switch` rows), so a resistive load on `out` divides the output, and the ADC input must draw no DC current. Every row and curve is taken with 2 pF behind 200 Ω on `out`, which is the largest load that the benches have run. The hold capacitor settles to 0.1% of a full-scale step in 13.6 µs in the 1 MΩ range and 4.8 µs in the 100 kΩ range at slow_hot (Timing), and the hold capacitor must not be read earlier.

## Range pin

`range_lo` is a CMOS input referred to `vdd` and `vss`. It drives the gates of F2's NMOS devices, S1's PMOS and S2's NMOS directly, and the range inverter that drives the others, so it draws no DC current. The switch rows are taken with the pin at `vdd` or `vss` through 1 kΩ, and a high level below `vdd` raises F2's on-resistance, so the pin must be driven rail to rail from the channel's own supply and never left floating. The benches drive it with 2 ns edges, and a range change is complete after the settling times of Timing.

## Supply rejection

The `psr` bench applies the ripple at the supply source, ahead of the fixture's 5 Ω and 2 nH, and reads `out − vref` with the photodiode dark. Below the closed-loop bandwidth the transfer rises at 20 dB a decade, because `vref` carries 2/9 of the ripple and the photodiode's 20 pF, which follows `vref`, is charged through the feedback resistor. In the 1 MΩ range it exceeds 0 dB in a band at every corner.

| Corner | 1 MΩ range, 1 kHz | 1 MΩ range, peak | Band above 0 dB | 100 kΩ range, peak |
|---|---|---|---|---|
| tt | −31.8 dB | +4.7 dB | 43 kHz to 298 kHz | −10.1 dB |
| slow_cold | −31.1 dB | +3.4 dB | 41 kHz to 237 kHz | −11.4 dB |
| slow_hot | −30.4 dB | +3.6 dB | 38 kHz to 214 kHz | −11.3 dB |
| fast_cold | −33.4 dB | +5.8 dB | 50 kHz to 420 kHz | −8.9 dB |
| fast_hot | −32.7 dB | +6.0 dB | 45 kHz to 364 kHz | −8.6 dB |

The worst corner is fast_hot. There, ripple between 45 kHz and 364 kHz reaches `out − vref` up to 2.0 times larger in the 1 MΩ range, so the rail's ripple in that band must stay below 0.44 mV for its share of `out − vref` to stay under 0.1% of full scale (0.9 mV). The 100 kΩ range attenuates by at least 8.6 dB at every corner, which allows 2.4 mV for the same share. The stretch rows `psr_1meg` and `psr_100k` hold the peak to 0 dB and gate nothing.

## Further figures at tt

| Characteristic | 1 MΩ range | 100 kΩ range | Bench |
|---|---|---|---|
| input-referred noise density at 4 kHz | 141 fA/√Hz | | `noise` |
| opamp gain and unity-gain frequency, unity feedback, 2 pF | 75.2 dB, 3.71 MHz | | `loop` |
| channel loop crossing | 321 kHz | 892 kHz | `tia_loop` |

These come from the runs of those benches at tt on the extracted leaves with the reference schematic.

## Curves

Each curve is drawn by `doc/plot_datasheet.py` from the runs of `make datasheet`. Most come from the benches of the rows, which write their curves into their run folders (`signoff sim signoff/ulutia.toml BENCH`), and the settling curve from a deck of its own, `benches/datasheet/settle.sp` (`signoff sim sweeps/datasheet.toml ds_settle`), which loads the channel with the same fixture. All are at tt on the extracted leaves with the reference schematic, except where a caption says otherwise.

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

Deviation of the settled output of the 1 MΩ range from the line through 0 and full scale, in steps of 5% of full scale up to 105%, at 1.62 V. Each step is held 40 µs and read over its last 4 µs. Run: `linearity` at tt, which the rows run at 1.62 V.

![Offset histogram](ds_offset.png)

Offset of `out` from `vref` in the dark over 300 fixed-seed mismatch samples. Run: `signoff sim signoff/ulutia.toml offset --corner tt --samples 300` (`make mismatch-offset`).

![Supply to output](ds_psr.png)

Transfer from the supply source, ahead of the fixture's 5 Ω and 2 nH, to `out − vref` with the photodiode dark, in both ranges. Run: `psr`.

![Settling of the sampler](ds_settle.png)

Voltage on the 2 pF hold capacitor behind 200 Ω after a full-scale step, with the 0.1% band. Run: `ds_settle` of `sweeps/datasheet.toml`.

## Model

`model/ulutia_tia.va` stands for the whole channel with the pins of `ulutia`, for system simulation and long records. It compiles with OpenVAF (`make model` writes `build/model/ulutia_tia.osdi`) and loads in ngspice with `pre_osdi`. The opamp is a gain A0 with poles p1 and p2 and a right-half-plane zero z, driven by `vref − pd`, followed by smooth limits at `vlo` above `vss` and `vhi` below `vdd` and an output resistance. R1 and Cf1 join `pd` and `oa` in both ranges, R2 and Cf2 join `pd` and `s2`, and F2, S1 and S2 are conductances that `range_lo` sets through a smooth step at half the supply. Half of each resistor's body capacitance sits at each of its ends. `vref` is 2/9 of the supply through the divider's resistance and capacitor, so a sagging rail reaches the output as on the transistors.

The model leaves out these effects of the transistors:

* switch charge injection, so a range change on the model shows no undershoot
* supply rejection other than through `vref` and the output limits, because the opamp sees only `vref − pd`
* offset and noise
* the input clamp, so above full scale the model's output stops at its limit and only the deck's photodiode holds `pd`, and the clamp's capacitance on `pd` and its 22 µA standing current, which `iq` leaves out
* the change of switch resistance over the swing, because `ron_force` and `ron_sense` are taken at the dark operating point

The `model` bench (`benches/fit_model.py`) fits the parameters at the corner that signoff sets. It simulates the opamp as a transimpedance stage loaded by the sampler and reads A0, p1, p2 and z from its gain, the input capacitance from its input admittance and the output limits from a DC sweep. It simulates the feedback leaf alone at the dark operating point in both ranges and reads R1 and the effective Cf1 from the admittance between `inn` and `oa`, R2 and Cf2 from the difference between the ranges, and the shunt capacitances and switch resistances. It reads the reference's ratio, resistance and capacitance in the same way. It then runs the `ac` bench on the transistors and on the model and prints both bandwidths and their difference. The fit runs through `model/measure.py`, which `tests/test_model_fit.py` checks on a distributed feedback resistor, a two-stage Miller amplifier and garbled input, and `tests/test_model.py` checks the compiled model against its own equations.

`make model-params` runs the `model` bench at the five corners and writes each parameter set into `model/fitted/CORNER.spice` as a `.model ulutia_fit ulutia_tia` card, which a deck includes beside the compiled model. The sets below are those files, fitted on the extracted leaves with the reference schematic.

| Parameter | tt | slow_cold | slow_hot | fast_cold | fast_hot | Meaning |
|---|---|---|---|---|---|---|
| `a0` | 6187 (75.8 dB) | 6349 (76.1 dB) | 5303 (74.5 dB) | 6637 (76.4 dB) | 5706 (75.1 dB) | opamp DC gain, loaded by the sampler |
| `p1` | 611 Hz | 611 Hz | 576 Hz | 751 Hz | 676 Hz | first pole |
| a0·p1 | 3.78 MHz | 3.88 MHz | 3.06 MHz | 4.98 MHz | 3.86 MHz | gain-bandwidth, from the two above |
| `p2` | 16.6 MHz | 20.0 MHz | 13.6 MHz | 20.7 MHz | 14.0 MHz | second pole |
| `z` | 19.8 MHz | 22.2 MHz | 14.9 MHz | 27.1 MHz | 18.1 MHz | right-half-plane zero |
| `cin` | 0.70 pF | 0.72 pF | 0.74 pF | 0.66 pF | 0.69 pF | opamp input capacitance |
| `r1` | 1000.0 kΩ | 1097.5 kΩ | 1182.5 kΩ | 834.7 kΩ | 899.3 kΩ | high-range feedback resistor |
| `cf1` | 1.93 pF | 2.16 pF | 2.16 pF | 1.71 pF | 1.70 pF | Cf1, net of the resistor body |
| `r2` | 111.1 kΩ | 121.9 kΩ | 131.4 kΩ | 92.7 kΩ | 99.9 kΩ | added in the low range |
| `cf2` | 4.51 pF | 5.09 pF | 5.08 pF | 3.97 pF | 3.97 pF | added in the low range |
| `cb1` | 0.71 pF | 0.84 pF | 0.84 pF | 0.58 pF | 0.58 pF | body capacitance of R1 |
| `ron_force` | 70 Ω | 64 Ω | 114 Ω | 44 Ω | 79 Ω | F2 at the dark operating point |
| `ron_sense` | 469 Ω | 402 Ω | 771 Ω | 289 Ω | 558 Ω | the larger of S1 and S2 at the dark operating point |
| `rref` | 38.9 kΩ | 42.7 kΩ | 46.0 kΩ | 32.5 kΩ | 35.0 kΩ | source resistance of `vref` |
| `cref` | 20.0 pF | 22.4 pF | 22.4 pF | 17.8 pF | 17.8 pF | capacitance on `vref` |
| `vlo`, `vhi` | 11.2 mV, 1.4 mV | 8.7 mV, 1.0 mV | 17.7 mV, 1.4 mV | 7.4 mV, 1.3 mV | 14.3 mV, 1.8 mV | output limits from `vss` and `vdd` |
| `iq` | 67.5 µA | 65.7 µA | 65.5 µA | 70.1 µA | 69.6 µA | supply current besides the bias pin |

`rout` (100 Ω), `vcorner` (20 mV), `vswitch` (30 mV) and `roff` (1 TΩ) are not fitted and keep the values of the model's source. In the `make test` run on the extracted leaves, the model agrees with the transistors within 0.66% in the bandwidth of the 1 MΩ range and within 2.88% in the 100 kΩ range at every corner (`model` rows, worst at fast_hot), and within 0.04% in the transimpedance at 10 Hz at every corner (`zt_error_high_pct` and `zt_error_low_pct`, printed by the same bench).

The long records of `make records` (a 2 s pulse-oximetry train with range changes and a rail sag at each LED pulse, and the linearity at 1.62 V on the model) are kept in `doc/records.md`.

## Layout

The five leaves are drawn by `layout/ulutia_layout.py` and each passes Magic DRC, the kit's KLayout deck and netgen LVS in its own configuration (`signoff/LEAF.toml`). The reference is not drawn yet, and the leaves are not yet assembled into one cell.

| Leaf | Area |
|---|---|
| `ulutia_bias` | 7064 µm² |
| `ulutia_input_stage` | 3114 µm² |
| `ulutia_output_stage` | 3761 µm² |
| `ulutia_feedback` | 35726 µm² |
| `ulutia_clamp` | 7301 µm² |

![Bias](layout_ulutia_bias.png)
![Input stage](layout_ulutia_input_stage.png)
![Output stage](layout_ulutia_output_stage.png)
![Feedback network](layout_ulutia_feedback.png)
![Input clamp](layout_ulutia_clamp.png)

Pictures drawn by `doc/plot_layout.py` from the GDS of `make layout`.
