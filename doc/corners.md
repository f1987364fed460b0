# Corners and mismatch

## Crossings

The five corners of the specification pair the slow process with high resistors and the fast process with low ones. The crossings below break those pairings, and the shortest bench of each block runs at each of them with `make crossings`, which calls `signoff sim signoff/crossings.toml BENCH --corner CORNER` for the benches `loop`, `switch`, `step`, `linearity` and `tia_loop`. `signoff/crossings.toml` includes `signoff/ulutia.toml` and adds the four corners.

| Corner | Process | VDD | Temperature | R and C |
|---|---|---|---|---|
| fast_lowvdd_hot | ff | 1.62 V | 105 °C | low |
| typical_hot_rhigh | tt | 1.62 V | 105 °C | high |
| slow_cold_rlow | ss | 1.62 V | −40 °C | low |
| fast_hot_rhigh | ff | 1.98 V | 105 °C | high |

Where the crossing left the supply open, 1.62 V was taken, because it is the worst case for the output swing and the switch thresholds. The figures come from the schematic leaves with the wire estimates of the levels above. Every row was met.

| Row | Limit | fast_lowvdd_hot | typical_hot_rhigh | slow_cold_rlow | fast_hot_rhigh |
|---|---|---|---|---|---|
| linearity | at most 0.5 %FS | 0.001464 | 0.01155 | 0.0002779 | 0.08079 |
| phase_margin | at least 55 deg | 64.12 | 65.98 | 64.36 | 65.79 |
| function_1meg | at least 700, at most 1300 kohm | 899 | 1191 | 821.7 | 1201 |
| function_100k | at least 70, at most 130 kohm | 89.81 | 119.1 | 82.07 | 120 |
| halfscale_1meg | at most 1 % | 0.002352 | 0.01293 | 0.000464 | 0.0006893 |
| halfscale_100k | at most 1 % | 0.02669 | 0.003815 | 0.07401 | 0.01446 |
| ron_force | at most 2 kohm | 0.5746 | 0.6693 | 1.512 | 0.38 |
| ron_sense_high | at most 10 kohm | 2.391 | 2.799 | 6.813 | 1.558 |
| ron_sense_low | at most 10 kohm | 2.393 | 2.8 | 6.817 | 1.558 |
| switch_leakage | at most 1 nA | 0.3251 | 0.08203 | 0.00378 | 0.3687 |
| tia_pm_1meg | at least 55 deg | 74.81 | 80.06 | 77.41 | 80.28 |
| tia_pm_100k | at least 55 deg | 64.6 | 70.73 | 67.83 | 70.94 |

The linearity row is read at 1.62 V at every corner, whatever the corner's supply. The smallest margin is the force switch at slow_cold_rlow (1.51 kΩ against 2 kΩ), the same figure as at slow_cold, because the switch resistance does not depend on the resistor corner.

## Mismatch

`make mismatch` runs `offset` and `ac` over 300 fixed-seed samples at tt (`signoff sim signoff/ulutia.toml BENCH --corner tt --samples 300`), and `model/mismatch_summary.py` reads each sample's figure. The figures come from the schematic leaves.

| Figure | Mean | Sigma | Min | Max | Mean − 3σ | Mean + 3σ | Limit | Met |
|---|---|---|---|---|---|---|---|---|
| offset_mv | −0.316 mV | 0.907 mV | −2.99 mV | 2.06 mV | −3.04 mV | 2.40 mV | within ±15 mV, 3σ | yes |
| zt_ratio | 10.003 | 0.0080 | 9.982 | 10.024 | 9.979 | 10.027 | 9.7 to 10.3 | yes |

The 1 MΩ bandwidth of the same run spreads by 0.18 kHz (sigma) about 77.7 kHz, so mismatch does not bear on the bandwidth rows.
