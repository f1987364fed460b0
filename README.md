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

RESULTS_TABLE

## Commands

| Command | What it does |
|---|---|
| `make sim` | the whole channel at tt: the `channel` and `ac` benches, with their figures |
| `make test` | the measurement tests (pytest), then `signoff run signoff/ulutia.toml` over every corner |

Both install the Python packages that the project imports (`requirements.txt`). The project needs ngspice and the SKY130 PDK under `$PDK_ROOT`, and the sign-off tool `signoff`, which runs every bench at the five corners and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss is on the pending list, `signoff/pending`, which CI prints.

## Files

| Folder | Content |
|---|---|
| `design/` | one hand-written SPICE subcircuit for each block, and the levels `ulutia_amp` and `ulutia` |
| `benches/` | ngspice testbenches, one for each group of rows, and the shared fixture (supply, reference current, photodiode, sampler) |
| `model/` | sizing code, the measurement module and the noise breakdown |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests of the measurement module and their inputs |
| `doc/` | the design review and the design failures |
