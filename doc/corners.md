# Corners and mismatch

## Crossings

The five corners of the specification pair the slow process with high resistors and the fast process with low ones. The crossings below break those pairings, and the shortest bench of each block runs at each of them with `make crossings`, which calls `signoff sim sweeps/crossings.toml BENCH --corner CORNER` for the benches `loop`, `switch`, `step`, `linearity` and `tia_loop`. `sweeps/crossings.toml` includes `signoff/ulutia.toml` and adds the five crossings. It is a configuration of a make target, so CI does not run it.

| Corner | Process | VDD | Temperature | R and C |
|---|---|---|---|---|
| fast_lowvdd_hot | ff | 1.62 V | 105 °C | low |
| typical_hot_rhigh | tt | 1.62 V | 105 °C | high |
| slow_cold_rlow | ss | 1.62 V | −40 °C | low |
| fast_hot_rhigh | ff | 1.98 V | 105 °C | high |
| fast_lowvdd_hot_rhigh | ff | 1.62 V | 105 °C | high |

Where the crossing left the supply open, 1.62 V was taken, because it is the worst case for the output swing and the switch thresholds. The figures come from the extracted leaves, with the reference and the wires between leaves still schematic, and with four Cf1 units. Every row was met. These crossings were run before the input clamp was added to the channel and have not been run again with it.

| Row | Limit | fast_lowvdd_hot | typical_hot_rhigh | slow_cold_rlow | fast_hot_rhigh |
|---|---|---|---|---|---|
| linearity | at most 0.5 %FS | 0.001468 | 0.01075 | 0.000309 | 0.08524 |
| phase_margin | at least 55 deg | 63.82 | 66.70 | 65.79 | 66.84 |
| function_1meg | at least 700, at most 1300 kohm | 899.0 | 1191 | 821.6 | 1201 |
| function_100k | at least 70, at most 130 kohm | 89.81 | 119.1 | 82.07 | 120.0 |
| halfscale_1meg | at most 1 % | 0.002408 | 0.01205 | 0.0004997 | 0.0004811 |
| halfscale_100k | at most 1 % | 0.02631 | 0.001751 | 0.07363 | 0.01436 |
| ron_force | at most 2 kohm | 0.5746 | 0.6693 | 1.512 | 0.3800 |
| ron_sense_high | at most 10 kohm | 2.391 | 2.799 | 6.813 | 1.557 |
| ron_sense_low | at most 10 kohm | 2.392 | 2.800 | 6.818 | 1.558 |
| switch_leakage | at most 1 nA | 0.4137 | 0.006659 | 0.00378 | 0.4574 |
| tia_pm_1meg | at least 55 deg | 69.84 | 76.82 | 72.56 | 77.04 |
| tia_pm_100k | at least 55 deg | 64.69 | 70.68 | 67.66 | 70.89 |

The linearity row is read at 1.62 V at every corner, whatever the corner's supply. The smallest margin is the force switch at slow_cold_rlow (1.51 kΩ against 2 kΩ), the same figure as at slow_cold, because the switch resistance does not depend on the resistor corner. The offset at fast_lowvdd_hot, where the input pair has the least headroom, reads −2.80 mV to +4.33 mV as 3σ about the mean of 30 samples (`signoff sim sweeps/crossings.toml offset --corner fast_lowvdd_hot`).

The fifth crossing, fast_lowvdd_hot_rhigh, was added after the clamp, because it binds the output headroom harder than slow_hot. With a single PMOS on each of F2 and S2 the step at 105% of full scale read 0.316 %FS off the line there, against 0.1 %FS, and the linearity row 0.086 %FS. The leakage of those PMOS devices into `s2` caused it, and the split halves of the present switches bring the two figures to 0.0106 %FS and 0.0033 %FS. `signoff/ulutia_crossing.toml` holds both rows at that corner in CI. The other rows at that crossing, from the extracted leaves with the clamp drawn:

| Row | Limit | fast_lowvdd_hot_rhigh |
|---|---|---|
| phase_margin | at least 55 deg | 67.11 |
| function_1meg | at least 700, at most 1300 kohm | 1201 |
| function_100k | at least 70, at most 130 kohm | 120.0 |
| halfscale_1meg | at most 1 % | 0.002844 |
| halfscale_100k | at most 1 % | 0.003207 |
| ron_force | at most 2 kohm | 0.5753 |
| ron_sense_high | at most 10 kohm | 2.391 |
| ron_sense_low | at most 10 kohm | 2.393 |
| switch_leakage | at most 1 nA | 0.04193 |
| tia_pm_1meg | at least 55 deg | 76.86 |
| tia_pm_100k | at least 55 deg | 70.78 |

## Mismatch

`make mismatch` runs `offset` and `ac` over 300 fixed-seed samples at tt (`signoff sim signoff/ulutia.toml BENCH --corner tt --samples 300`), and `model/mismatch_summary.py` reads each sample's figure. The figures come from the extracted leaves, with the reference and the wires between leaves still schematic.

| Figure | Mean | Sigma | Min | Max | Mean − 3σ | Mean + 3σ | Limit | Met |
|---|---|---|---|---|---|---|---|---|
| offset_mv | 1.527 mV | 1.796 mV | −2.34 mV | 6.70 mV | −3.86 mV | 6.91 mV | within ±15 mV, 3σ | yes |
| zt_ratio | 10.003 | 0.0076 | 9.980 | 10.024 | 9.980 | 10.026 | 9.7 to 10.3 | yes |

The 1 MΩ bandwidth of the same run spreads by 0.27 kHz (sigma) about 104.9 kHz, so mismatch does not bear on the bandwidth rows. The offset row was run with the drawn input clamp in the channel (`make mismatch-offset`). The ratio and the bandwidth spread were taken before the clamp was added, with four Cf1 units, and `ac` has not been run over 300 samples since. With the clamp the offset's σ rose from 1.15 mV to 1.80 mV and its mean from 0.64 mV to 1.53 mV.
