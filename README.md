# ulutia

ulutia is the photodiode front end of a wrist-worn pulse-oximetry receiver in SKY130. It is a transimpedance amplifier with two ranges, 1 MΩ (high range) and 100 kΩ (low range), selected by the pin `range_lo`, for a 20 pF photodiode whose cathode is connected to `pd`. Photocurrent drawn out of `pd` raises `out` above the reference `vref` by I·R. Full scale is 0.9 µA in the high range and 9 µA in the low range. The supply is 1.62 V to 1.98 V and the junction temperature −40 °C to 105 °C.

The amplifier is a two-stage Miller opamp compensated for unity feedback, so either feedback network leaves it stable. The 1 MΩ resistor R1 closes the loop in both ranges. In the low range the force switch F2 adds R2 = R1/9 and Cf2 in parallel, inside the loop, and the output is sensed through S1 or S2, which carry no DC current. No switch resistance is in series with the gain.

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
            |  F2 (force)             oa to s2             |
            |  R2 = 2 Ru, Cf2         s2 to inn            |
            |  S1 (sense, high range) oa to out            |
            |  S2 (sense, low range)  s2 to out            |
            |  inverter on range_lo                        |
            +-------------------------------------------------o out --> 2 pF sampler
```

## Results at tt

Every figure comes from `signoff run signoff/ulutia.toml` on the schematic netlists, with estimated wire loads and no layout. The bench named is the one that prints it. The worst corner is over tt, slow_cold, slow_hot, fast_cold and fast_hot.

| Row | Bench | At tt | Worst corner | Limit | Status |
|---|---|---|---|---|---|
| phase margin, unity feedback, 2 pF | `loop` | 64.8° | 61.6° (fast_hot) | at least 55° | met |
| bandwidth, 1 MΩ range | `ac` | 77.8 kHz | 57.2 kHz (slow_hot) | at least 30 kHz (stretch 50 kHz) | met, stretch met |
| bandwidth, 100 kΩ range | `ac` | 310 kHz | 226 kHz (slow_hot) | at least 150 kHz | met |
| ratio of the transimpedances at 10 Hz | `ac` | 10.003 | 10.004 (fast_hot) | 9.7 to 10.3 | met |
| deviation from a straight line, 1 MΩ range, 1.62 V | `linearity` | 0.0003 %FS | 0.0031 %FS (slow_hot) | at most 0.5 %FS | met |
| input-referred noise, 10 Hz to 30 kHz, 1 MΩ range | `noise` | 27.9 pA | tt only | at most 50 pA (stretch 35 pA) | met, stretch met |
| output offset, mean ± 3σ of 30 samples | `offset` | −2.74 mV to +2.23 mV | tt only | ±15 mV | met |
| supply current, dark | `supply` | 73.2 µA | tt only | at most 100 µA | met |
| pulse transimpedance, 1 MΩ range | `step` | 999.9 kΩ | 1182 kΩ (slow_hot) | 700 kΩ to 1300 kΩ | met |
| pulse transimpedance, 100 kΩ range | `step` | 99.92 kΩ | 118.2 kΩ (slow_hot) | 70 kΩ to 130 kΩ | met |
| pulse-train error, both ranges, after power-up | `channel` | 0.078 % | tt only | at most 5 % | met |
| model against transistors, both ranges | `model` | | | at most 10 % | open: the model is not built |
| loop margin of the channel, 1 MΩ range | `tia_loop` | 78.9° | 75.5° (fast_hot) | at least 55° | met |
| loop margin of the channel, 100 kΩ range | `tia_loop` | 69.4° | 64.8° (fast_hot) | at least 55° | met |
| half-scale against full-scale pulse, 1 MΩ range | `step` | 0.0004 % | 0.0031 % (slow_hot) | at most 1 % | met |
| half-scale against full-scale pulse, 100 kΩ range | `step` | 0.026 % | 0.026 % (tt) | at most 1 % | met |
| F2 on-resistance over the swing | `switch` | 0.52 kΩ | 1.52 kΩ (slow_cold) | at most 2 kΩ | met |
| S1 and S2 on-resistance over the swing | `switch` | 2.17 kΩ | 6.82 kΩ (slow_cold) | at most 10 kΩ | met |
| off leakage into `s2`, 1 MΩ range | `switch` | 0.004 nA | 0.37 nA (fast_hot) | at most 1 nA | met |

The last seven rows are the project's own, added to the specification's. Open items (the model, the layout, extraction, the crossings, the 300-sample mismatch run and the datasheet) are listed in `signoff/pending`.

## Verification

Each bench is a plain ngspice deck that loads the channel as it is used: a 20 pF photodiode with a forward-clamping junction and 1 GΩ of shunt, a 2 pF sampling capacitor behind 200 Ω, a supply through 5 Ω and 2 nH, the 5 µA reference with 100 MΩ, and the range pin driven through 1 kΩ with 2 ns edges. After the `loop` bench, `model/sizing.py --post` prints the Miller-compensation prediction (GBW, p2, the right-half-plane zero, the mirror doublet and the margin) beside the measured margin, and after the `noise` bench `model/noise_report.py` prints the contribution of each block and each device. At tt the feedback resistors give 21.7 pA, the NMOS mirror 11.7 pA, the reference divider 10.9 pA and the input pair 7.3 pA of the 27.9 pA total (`noise`, tt, schematic).

Two planted faults are patches that `signoff` applies to a copy of the project. With Cf2 left unconnected the low range's loop margin falls to 37.5° (`tia_loop`, fast_hot), and with standard-threshold range switches F2 reads 886 kΩ in mid-swing (`switch`, slow_cold). Both are caught.

## Reference filter

`vref` is 2/9 of VDD from nine 25 kΩ units, filtered by a MIM capacitor. The capacitor decides how the channel rides a rail sag. While `vref` moves, it drags `pd` and the photodiode's 20 pF with it, and that charging current flows through the feedback resistor, so `out − vref` dips by about R·Cpd·dvref/dt. A slow `vref` gives a small dip that lasts, and a fast one a large dip that is over soon. The sampler reads the channel some microseconds after each LED edge, and a long tail on the error corrupts more samples than a short spike, so the filter is made fast. With 20 pF the Thevenin corner is near 200 kHz, still above the 30 kHz noise band.

The `sag` bench drops VDD from 1.8 V to 1.62 V in 1 µs at full scale (schematic leaves, high range unless stated).

| Reference capacitor | Dip at tt | Error 20 µs after, tt | Error 20 µs after, slow_hot | Noise at tt |
|---|---|---|---|---|
| 10 pF | 23.5% FS | 0.013% FS | 0.060% FS | 27.95 pA |
| 20 pF (chosen) | 20.5% FS | 0.014% FS | 0.070% FS | 27.93 pA |
| 40 pF (first cut) | 16.3% FS | 0.019% FS | 0.127% FS | 27.87 pA |
| 80 pF | 11.8% FS | 0.140% FS | 0.601% FS | 27.64 pA |

These figures were taken with the first cut's 2.5/6 mirror. 10 pF gains little over 20 pF at slow_hot and makes the dip larger, while 40 pF misses the 0.1% row at slow_hot. The power-up settling is 14.7 µs with 20 pF against 24.8 µs with 80 pF (`channel`, tt).

## Commands

| Command | What it does |
|---|---|
| `make sim` | the whole channel at tt: the `channel` and `ac` benches, with their figures |
| `make test` | the measurement tests (pytest), then `signoff run signoff/ulutia.toml` over every corner |

Both install the Python packages that the project imports (`requirements.txt`). CI runs `.ci/run`, which installs what it uses and calls `make test`. On a clean clone with 8 cores the whole `.ci/run` took 30 s, of which `make test` took 26 s. The project needs ngspice and the SKY130 PDK under `$PDK_ROOT`, and the sign-off tool `signoff`, which runs every bench at the five corners and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss is on the pending list, `signoff/pending`, which CI prints.

## Files

| Folder | Content |
|---|---|
| `design/` | one hand-written SPICE subcircuit for each block, and the levels `ulutia_amp` and `ulutia` |
| `benches/` | ngspice testbenches, one for each group of rows, and the shared fixture (supply, reference current, photodiode, sampler) |
| `model/` | sizing code, the measurement module and the noise breakdown |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests of the measurement module and their inputs |
| `doc/` | the design review and the design failures |
