# Long records

Written by `model/records.py` (`make records`). Errors are in percent of the range's full scale (0.9 V).

## Pulse train

Ten frames of 10 ms at five frames a second, 2 s in all, alternating between the ranges at each frame. Each frame holds a red, an infrared and an ambient phase of 100 µs at 0.5, 0.7 and 0.1 of full scale, with a 2% and 3% pulse at 1.2 Hz on red and infrared. The rail sags by 10% in 1 µs at each LED pulse and comes back at its end. The sampler's hold capacitor is read 2 µs before the end of each phase, and out - vref is compared with I·R for R = 1 MΩ and 100 kΩ. The photodiode's 1 GΩ shunt draws about 0.4 nA at vref, which reads +0.044 %FS in the 1 MΩ range.

Command `make records`, corner tt, parameters from `signoff sim signoff/ulutia.toml model --corner tt` (extracted leaves, reference schematic).

| Range | Phase | Samples | Mean error | Worst error |
|---|---|---|---|---|
| high | ambient | 5 | +0.0521 %FS | +0.0521 %FS |
| high | infrared | 5 | +0.0366 %FS | +0.0367 %FS |
| high | red | 5 | +0.0404 %FS | +0.0413 %FS |
| low | ambient | 5 | +0.0112 %FS | +0.0113 %FS |
| low | infrared | 5 | -0.0046 %FS | -0.0069 %FS |
| low | red | 5 | +0.0012 %FS | +0.0030 %FS |

## Linearity

The model at 1.62 V with the input swept in 901 steps from zero to full scale. The error is the deviation of out - vref from its least-squares line, in percent of full scale. The model's opamp keeps its gain up to its smooth output limits, so this record shows only how far those limits reach into the range. The transistors' own figure is the `linearity` row of `signoff run signoff/ulutia.toml`.

Command `make records`, corner tt at 1.62 V, parameters from `signoff sim signoff/ulutia.toml model --corner tt --at vdd=1.62` (extracted leaves, reference schematic).

| Range | Full scale | Gain | Worst deviation from a line |
|---|---|---|---|
| high | 0.9 µA | 999.83 kΩ | 5.53e-07 %FS |
| low | 9 µA | 99.98 kΩ | 5.56e-07 %FS |

## Model against transistors

Two frames of 1.1 ms, one in each range, with the same phases, levels and sag as the pulse train, run on the transistors (extracted leaves, reference schematic) and on the model fitted at the same corner.

Command `make records`, corner tt: `signoff sim sweeps/records.toml short_train --corner tt` for the transistors, the model from `signoff sim signoff/ulutia.toml model --corner tt`.

| Range | Phase | Transistors | Model | Difference |
|---|---|---|---|---|
| high | ambient | +0.0797 %FS | +0.0521 %FS | -0.0276 %FS |
| high | infrared | +0.0668 %FS | +0.0366 %FS | -0.0302 %FS |
| high | red | +0.0699 %FS | +0.0413 %FS | -0.0286 %FS |
| low | ambient | +0.0346 %FS | +0.0113 %FS | -0.0234 %FS |
| low | infrared | -0.0069 %FS | -0.0065 %FS | +0.0004 %FS |
| low | red | +0.0103 %FS | -0.0008 %FS | -0.0111 %FS |
