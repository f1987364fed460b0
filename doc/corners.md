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

Where the crossing left the supply open, 1.62 V was taken, because it is the worst case for the output swing and the switch thresholds. The figures come from `make crossings` on the extracted leaves, with the clamp regulated from `pd` drawn, the F2 and S2 NMOS halves of 6/0.5 and the reference and the wires between leaves still schematic. Every row was met.

| Row | Limit | fast_lowvdd_hot | typical_hot_rhigh | slow_cold_rlow | fast_hot_rhigh | fast_lowvdd_hot_rhigh |
|---|---|---|---|---|---|---|
| linearity | at most 0.5 %FS | 0.001488 | 0.00216 | 0.0003166 | 0.003406 | 0.003406 |
| phase_margin | at least 55 deg | 63.82 | 66.7 | 65.79 | 66.84 | 67.11 |
| function_1meg | at least 700, at most 1300 kohm | 899 | 1191 | 821.6 | 1201 | 1201 |
| function_100k | at least 70, at most 130 kohm | 89.81 | 119.1 | 82.07 | 120 | 120 |
| halfscale_1meg | at most 1 % | 0.002459 | 0.001908 | 0.0005238 | 0.0004929 | 0.002918 |
| halfscale_100k | at most 1 % | 0.02862 | 0.001953 | 0.07317 | 0.01576 | 0.003769 |
| ron_force | at most 2 kohm | 0.5851 | 0.6878 | 1.722 | 0.3831 | 0.5853 |
| ron_sense_high | at most 10 kohm | 2.391 | 2.799 | 6.813 | 1.557 | 2.391 |
| ron_sense_low | at most 10 kohm | 2.434 | 2.877 | 7.747 | 1.569 | 2.434 |
| switch_leakage | at most 1 nA | 0.01699 | 0.01704 | 0.01008 | 0.01484 | 0.01699 |
| tia_pm_1meg | at least 55 deg | 69.87 | 76.83 | 72.52 | 77.04 | 76.92 |
| tia_pm_100k | at least 55 deg | 64.89 | 70.89 | 67.93 | 71.07 | 71.07 |

The linearity row is read at 1.62 V at every corner, whatever the corner's supply, so the two crossings with high resistors at 105 °C read alike. The smallest margin is the force switch at slow_cold_rlow (1.72 kΩ against 2 kΩ), the same figure as at slow_cold, because the switch resistance does not depend on the resistor corner.

The fifth crossing, fast_lowvdd_hot_rhigh, binds the output headroom harder than slow_hot. With a single PMOS on each of F2 and S2 the step at 105% of full scale read 0.316 %FS off the line there, against 0.1 %FS, and the linearity row 0.086 %FS. The leakage of those PMOS devices into `s2` caused it, and the split halves of the present switches bring the two figures to 0.0106 %FS and 0.0034 %FS. `signoff/ulutia_crossing.toml` holds both rows at that corner in CI. The clamp's rows at the same crossing (`signoff sim sweeps/crossings.toml overload overload_fast overload_moderate --corner fast_lowvdd_hot_rhigh`):

| Row | Limit | fast_lowvdd_hot_rhigh |
|---|---|---|
| overload_vmax | at most 1.98 V | 1.6190 |
| overload_pd | at most 0.25 V | 0.143 |
| recovery_high | at most 15 us | 13.77 |
| recovery_low | at most 5 us | 4.35 |
| fast_vmax | at most 1.98 V | 1.6190 |
| fast_pd | at most 0.25 V | 0.182 |
| fast_recovery_high | at most 15 us | 14.08 |
| fast_recovery_low | at most 5 us | 4.52 |
| moderate_ring | at most 5 % | 0.00762 |

At that crossing the clamp draws 0.64 nA into `pd` with `pd` 70 mV below `vref`, over the 0.5 nA that its leaf row holds at fast_hot, because at 1.62 V the low window level lies only 2 mV below that point (design review, Q3).

## Mismatch

`make mismatch` runs `offset` and `ac` over 300 fixed-seed samples at tt (`signoff sim signoff/ulutia.toml BENCH --corner tt --samples 300`), and `model/mismatch_summary.py` reads each sample's figure. The figures come from the extracted leaves, with the reference and the wires between leaves still schematic.

| Figure | Mean | Sigma | Min | Max | Mean − 3σ | Mean + 3σ | Limit | Met |
|---|---|---|---|---|---|---|---|---|
| offset_mv | 0.640 mV | 1.148 mV | −2.36 mV | 4.56 mV | −2.80 mV | 4.08 mV | within ±15 mV, 3σ | yes |
| zt_ratio | 10.003 | 0.0073 | 9.982 | 10.030 | 9.981 | 10.025 | 9.7 to 10.3 | yes |

The 1 MΩ bandwidth of the same run spreads by 0.27 kHz (sigma) about 105.2 kHz, so mismatch does not bear on the bandwidth rows. Both were run with the clamp regulated from `pd` drawn in the channel. With the first clamp, whose idle nodes had no DC path, the offset's σ read 1.80 mV and its mean 1.53 mV, and some samples found their operating point only by ngspice's transient fallback; with the present clamp every sample converges by gmin stepping, and σ is back at 1.15 mV.

The overload benches have no rows with samples. Over 8 fixed-seed samples at each of slow_hot and slow_cold, `overload_fast` read at most 14.55 µs of recovery in the 1 MΩ range (15 µs row) and 0.207 V of `pd` excursion (0.25 V row), and over 8 samples at each of slow_hot and fast_hot `overload_moderate` read at most 1.18% (5% row), through a configuration that adds sampled copies of those rows to `signoff/ulutia.toml`. With an earlier sizing of the clamp (a gate load of ten units, the low mirror symmetric), 3 of 10 samples at slow_hot had read 15.2 µs of recovery.
