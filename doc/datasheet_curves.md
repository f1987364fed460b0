# Datasheet curves

Each curve is drawn by `doc/plot_datasheet.py` from a run of `make datasheet`. The decks are plain ngspice decks under `benches/datasheet/`, configured as the `ds_*` benches of `signoff/datasheet.toml`, which includes `signoff/ulutia.toml`. The four drawn leaves are therefore simulated from their capacitance-only extraction, while the reference `ulutia_reference` and the wires between the leaves are still schematic. The script refuses a run whose netlist is not of that kind, and it stops with the name of any data file that is missing or cannot be read. Every deck loads the channel with the fixture of the existing benches (`benches/fixture.spice`), and each channel has its own 5 µA bias reference.

| Picture | Configuration | Bench | Corner | Figure read off it |
|---|---|---|---|---|
| `ds_zt.png` | `signoff/datasheet.toml` | `ds_zt` | tt, slow_cold, slow_hot, fast_cold, fast_hot | 76.3 kHz and 309 kHz at tt, 56.2 kHz and 224 kHz at slow_hot |
| `ds_loop.png` | `signoff/datasheet.toml` | `ds_loop`, `ds_tia_loop` | tt | 66.2° at 3.72 MHz (opamp), 78.9° and 69.4° (channel) |
| `ds_noise.png` | `signoff/datasheet.toml` | `ds_noise` | tt | 28.4 pA rms from 10 Hz to 30 kHz |
| `ds_pulse.png` | `signoff/datasheet.toml` | `ds_pulse` | tt | 999.8 kΩ and 99.92 kΩ, range changes settled in 2.5 µs and 13.8 µs |
| `ds_sag.png` | `signoff/datasheet.toml` | `ds_sag` | tt | 0.0138 % FS and 0.0080 % FS 20 µs after an edge |
| `ds_linearity.png` | `signoff/datasheet.toml` | `ds_linearity` | tt at 1.62 V | 0.00035 % FS |
| `ds_offset.png` | `signoff/ulutia.toml` | `offset`, 300 samples | tt | −2.90 mV to +4.09 mV (3σ about the mean) |
| `ds_psr.png` | `signoff/datasheet.toml` | `ds_psr` | tt | −31.8 dB and −52.0 dB at 1 kHz |
| `ds_settle.png` | `signoff/datasheet.toml` | `ds_settle` | tt | 14.3 µs and 3.3 µs to 0.1 % |

## Transimpedance

![Transimpedance against frequency](ds_zt.png)

The magnitude of `out` for a 1 A ac photocurrent is shown in both ranges at the five corners, with the 20 pF photodiode and the 2 pF sampler in place. The legend gives the −3 dB bandwidth of each curve. The 1 MΩ range reaches 76.3 kHz at tt and 56.2 kHz at slow_hot, and the 100 kΩ range reaches 309 kHz at tt and 224 kHz at slow_hot. The low-frequency level follows the resistor corner, from 835 kΩ at fast_cold to 1182 kΩ at slow_hot.

Caption: `signoff/datasheet.toml`, bench `ds_zt`, corners tt, slow_cold, slow_hot, fast_cold and fast_hot, extracted leaves, reference schematic.

## Loop gain

![Loop gain and phase](ds_loop.png)

The loop gain is found by Tian's method (`benches/tian.inc`), for the opamp in unity feedback with 2 pF as in `benches/loop.sp`, and for the whole channel in both ranges as in `benches/tia_loop.sp`. The dots on the phase curves mark the unity-gain crossings. The opamp crosses at 3.72 MHz with 66.2° of margin and 75.4 dB of DC gain. The channel crosses at 391 kHz with 78.9° in the 1 MΩ range and at 892 kHz with 69.4° in the 100 kΩ range.

Caption: `signoff/datasheet.toml`, benches `ds_loop` and `ds_tia_loop`, tt, extracted leaves, reference schematic.

## Noise

![Input-referred current noise density](ds_noise.png)

The input-referred current noise density of the 1 MΩ range is shown from 1 Hz to 10 MHz, with the band of the noise row shaded. Flicker noise dominates below about 300 Hz, and the floor is near 141 fA/√Hz at 4 kHz. Above about 20 kHz the density rises with frequency, because the opamp's voltage noise drives current into the 20 pF photodiode. The deck integrates 10 Hz to 30 kHz in a second `.noise` run and reads 28.4 pA rms, the same as the `noise` bench.

Caption: `signoff/datasheet.toml`, bench `ds_noise`, tt, extracted leaves, reference schematic.

## Pulse response and range change

![Pulse response and range change](ds_pulse.png)

The left panel shows `out − vref` for a full-scale pulse of 40 µs with 100 ns edges, 0.9 µA in the 1 MΩ range and 9 µA in the 100 kΩ range. The pulse transimpedance is 999.8 kΩ and 99.92 kΩ. In the right panel 0.9 µA is applied from 10 µs, the range is changed to 100 kΩ at 30 µs and back to 1 MΩ at 60 µs, with 2 ns edges on `range_lo` through 1 kΩ. The output settles to within 0.9 mV of its new level 2.5 µs after the change to 100 kΩ and 13.8 µs after the change back.

Caption: `signoff/datasheet.toml`, bench `ds_pulse`, tt, extracted leaves, reference schematic.

## Rail sag

![Response to a rail sag](ds_sag.png)

The supply source falls from 1.98 V to 1.62 V in 1 µs at 20 µs and returns at 60 µs, with the channel at full scale in both ranges. The error is `out − vref` less its level before the sag, in % of the 0.9 V full scale. The dip reaches 40.5 % FS in the 1 MΩ range and 8.3 % FS in the 100 kΩ range. The lower panel is read 20 µs after each edge (41 µs and 81 µs), where the larger of the two errors is 0.0138 % FS in the 1 MΩ range and 0.0080 % FS in the 100 kΩ range. Note that the 1 MΩ channel of `benches/sag.sp` shares its 5 µA reference with the dark channel, so it runs at half bias and reads 0.0074 % FS at tt.

Caption: `signoff/datasheet.toml`, bench `ds_sag`, tt, extracted leaves, reference schematic.

## Linearity

![Linearity error](ds_linearity.png)

The DC output of the 1 MΩ range is swept from 0 to 0.9 µA in 5 nA steps at a 1.62 V supply, and its deviation from the line through the end points is shown in % of the span. The largest deviation is 0.00035 % FS near 0.2 µA, and the DC transimpedance is 999.8 kΩ.

Caption: `signoff/datasheet.toml`, bench `ds_linearity`, tt with VDD at 1.62 V (`--at vdd=1.62`), extracted leaves, reference schematic.

## Offset

![Offset histogram](ds_offset.png)

The histogram collects `offset_mv` from the 300 fixed-seed samples of `make mismatch-offset`, which `make datasheet` runs first. The offset is `out − vref` in the dark in the 1 MΩ range, so it includes the photodiode's own dark current of about 0.4 nA. The mean is 0.60 mV and the sigma 1.17 mV, and the solid line and the dashed lines mark the mean and the mean ± 3σ (−2.90 mV to +4.09 mV).

Caption: `signoff/ulutia.toml`, bench `offset`, tt, samples 1 to 300, extracted leaves, reference schematic.

## Supply rejection

![Supply to output](ds_psr.png)

An ac source of 1 V on the supply source (ahead of the 5 Ω and 2 nH of the fixture) drives both ranges with the photodiode dark, and the curves give `out − vref` in dB of that source. At 1 kHz the gain is −31.8 dB in the 1 MΩ range and −52.0 dB in the 100 kΩ range. The gain rises at 20 dB per decade, because `vref` carries 2/9 of the ripple and the photodiode's 20 pF, which follows `vref`, is charged through the feedback resistor. It peaks at +2.9 dB near 110 kHz in the 1 MΩ range and at −10.1 dB near 250 kHz in the 100 kΩ range, where the closed loop rolls off.

Caption: `signoff/datasheet.toml`, bench `ds_psr`, tt, extracted leaves, reference schematic.

## Sampler settling

![Settling of the hold capacitor](ds_settle.png)

A full-scale step with a 100 ns edge is applied at 0 µs, and the voltage on the 2 pF hold capacitor behind 200 Ω is shown against `vref`. The lower panel gives the error against the final level in % of the step, with the 0.1 % band shaded. The hold capacitor stays within the band from 14.3 µs after the step in the 1 MΩ range and from 3.3 µs in the 100 kΩ range. The 0.4 ns time constant of the sampler itself is negligible beside that of the channel.

Caption: `signoff/datasheet.toml`, bench `ds_settle`, tt, extracted leaves, reference schematic.
