# Design failures

Each entry is a failure met while designing the first cut, with its cause and the fix that is now in the netlists.

## Standard-threshold input pair had no headroom

The first sizing used `pfet_01v8` for the input pair. At 5 µA a 100 µm² device needs a source-gate voltage of 1.1 V to 1.3 V (device characterisation at tt, 27 °C, and ss, −40 °C), so with `inp` at 0.36 V the common source sat near 1.5 V and left the tail almost nothing at 1.62 V. The pair is now `pfet_01v8_lvt`, whose source-gate voltage is 0.5 V to 0.8 V at the same current.

## Low-threshold pair in triode at fast_hot

With the bulk of the low-threshold pair tied to its source and a standard NMOS mirror, the pair's source sat at 0.74 V at fast_hot while the mirror held its drain at 0.72 V. The pair ran with 0.09 V across it, out of saturation, and its gm fell from 89 µS to 48 µS. The bulk now goes to `vdd`, so the body effect lifts the common source by about 0.15 V, and the mirror and the second stage are `nfet_01v8_lvt`, whose VGS is 0.61 V to 0.68 V. The pair keeps at least 0.24 V at every corner (device characterisation at the five corners).

## DC gain of 66 dB

The first opamp used 25/1 input devices and a 4/0.5 second stage, and the `loop` bench at tt read 66 dB of DC gain. The short channels set both stage gains near 35. With the linearity row judged at 1.62 V, where the load runs out of VSD, that left little margin. The pair is now 50/2 and the second stage 12/2, which gives 76 dB at tt and 72 dB at slow_hot with the phase margin still above 59° at every corner (`loop` bench, schematic).

## Loop gain read 4.8° high

The first `loop` and `tia_loop` benches combined Tian's two injections with the wrong sign on the current ratio (Ti = ixy/(1 + ixy) instead of −ixy/(1 + ixy)). On a test loop whose true gain is 6.67 the formula returned 24.4. The opamp's margin read 59.6° at fast_hot while the true value was 54.2°, under the 55° row, and the sizing code's prediction disagreed with the bench by 4° to 5° at every corner, which is how it was found. Both benches now use −ixy/(1 + ixy), and an opened-loop run with the input capacitance loaded at `oa` gave the same 58.1° at tt.

## Phase margin of 54.2° at fast_hot

With the sign corrected the opamp missed the phase margin row at fast_hot. The gates of the inverting input add 0.64 pF at `oa` in unity feedback, so CL is 2.77 pF rather than 2.1 pF, and gm2 falls at 105 °C, so p2 took 15° at the crossing. Cc was raised from 3.1 pF to 3.6 pF, which the quadratic in Cc/CL gives for a 9° lag from p2 with the measured C1 and CL, and the second stage was raised from 40 µA to 50 µA (ten load units, 2 × 15/2), so gm2/gm1 is about 6. The margin is now 61.6° at fast_hot and 64.8° at tt (`loop` bench, schematic), and the supply current rose from 63 µA to 73 µA.

## Rail sag read 0.127% at slow_hot

The new `sag` bench drops VDD from 1.8 V to 1.62 V in 1 µs at full scale. With the first cut's 40 pF on `vref` the output dipped 16% FS at tt and was back within 0.02% FS after 20 µs, but at slow_hot, where the feedback resistor and the divider are 20% high, it was still 0.127% FS away after 20 µs, over the 0.1% row. `vref` moves the photodiode's 20 pF, and that charging current flows through the feedback resistor for as long as `vref` is moving. The reference capacitor is now 20 pF, so `vref` settles twice as fast. The dip grows to 20.5% FS at tt, and the error 20 µs after the sag falls to 0.070% FS at slow_hot (`sag` bench, schematic). The noise moved from 27.87 pA to 27.93 pA.

## Rail sag left a DC shift at fast_hot

At fast_hot the `sag` rows then read 0.132% (1 MΩ) and 0.151% (100 kΩ). A longer run shows the same figure 75 µs after the sag, so this is a DC shift of `out − vref` with the supply, not the transient. The shift is about 1.2 mV in both ranges, so it is an input-referred offset change. In unity feedback the opamp moves 0.65 mV for the supply step with `inp` fixed and another 0.39 mV when `inp` follows `vref` (scratch deck at fast_hot, schematic). Recorded attempts:

1. Reference filter from 40 pF to 20 pF. This fixed slow_hot and left fast_hot unchanged, as expected for a DC shift.
2. Every PMOS mirror unit (bias, tail and load) at 32/4 instead of 16/2, to raise its output resistance. The shift did not move (0.1317% against 0.1318%), so the mirrors' channel-length modulation is not the cause. The remaining suspect was the pair's small source-drain voltage at fast_hot, where the body effect moves the common source by about 30 mV for the supply step. The design keeps 16/2.
3. NMOS mirror units of 3.75/4 instead of 2.5/6, the same 15 µm² a unit. The diode at fast_hot fell from 0.617 V to 0.526 V, so the diode-side pair device keeps 0.24 V rather than 0.15 V at 1.62 V, and the supply step moves the offset by 0.11 mV instead of 1.2 mV. The `sag` rows read 0.0058% and 0.011% at fast_hot and 0.048% at slow_hot, their worst corner (`signoff run`, bias and input stage extracted). The phase margin rose from 61.6° to 62.6° at fast_hot because the mirror pole moved from 18 MHz to 28 MHz, and the noise rose from 27.9 pA to 28.4 pA because gm3/gm1 is now 0.66.

## Miller capacitor beyond the kit's MIM device

Cc was one 42.3 × 42.3 µm MIM. Neither DRC deck limits the size, but the kit's MIM device in Magic stops at 30 µm a side, so the drawn capacitor could not be the schematic's device. Cc is now two 29.86 µm units, 3.606 pF against 3.607 pF at tt (kit model). The extraction adds 156 fF from `oa` to `out1` on top of that, most of it from the units' own edges, so the extracted Cc is about 4% larger than the schematic's. The margin on the extracted leaves is 63.2° at fast_hot against 63.5° on the schematic.

## Feedback coupling raised Cf by 4%

The first drawing of the feedback network covered each MIM unit with met4 and ran the `oa` and `s2` lines side by side. Magic extracted 179 fF from `inn` to `s2`, 112 fF from `inn` to `oa` and 71 fF from `oa` to `s2`, which raised the effective Cf by about 4%. Each top plate is now reached through one narrow met4 band, every column gap carries the bottom-plate line of one net only, and the static `range_hi` track lies between the `oa` and `s2` tracks. The coupling is now 38.5 fF, 22.1 fF and 23.6 fF (`signoff extract` of `ulutia_feedback`).

## Implant spacing and latch-up taps

Dummies placed 0.3 µm from the active devices failed the implant spacing rule, because each device carries its own implant only 0.125 µm around its diffusion. Each row now gets one implant box over the whole row. Magic's latch-up rules (diffusion within 15 µm of a tap of the other type) failed in the input and output stages with one tap row, so both have a tap row above and below their devices.

## Model's 100 kΩ transimpedance read 0.3% high

The first model bench took R2 from the feedback network's admittance with `oa` at half scale, 0.45 V above `inn`, and placed the whole of it between `pd` and `s2`. The model's 100 kΩ transimpedance at 10 Hz came out 100.27 kΩ against 99.95 kΩ on the transistors (`model` bench, tt, extracted leaves), and the short pulse train of `make records` differed by 0.2 %FS in that range. Two effects added up. The admittance of the low range holds F2 in series with R2, while the output is sensed at `s2` and F2 carries no part of the gain. And the series resistance of the R2 branch measured at half scale is higher than at the dark point (111.48 kΩ against 111.19 kΩ, F2 included), where the `ac` bench takes the channel's response. The network is now measured at the dark operating point, and F2's on-resistance, measured at the same point, is taken off R2. The transimpedances now agree within 0.03% in both ranges.

## Sag bench fed two channels from one bias reference

The `sag` bench wired its 1 MΩ channel and its dark channel to the one 5 µA reference current on `ibias`, so each ran on about 2.5 µA (`v(ibias)` 0.884 V against 0.833 V with its own 5 µA), and every other bench gives each channel its own. It was found when the datasheet's sag curve, drawn from a channel with its own bias, read 0.0138% at tt against the bench's 0.0074%. With the slower, half-biased amplifier the row read 0.030% at worst, while a correctly biased channel read 0.09997% at slow_hot, a hair under the 0.1% row. The dark channel now has its own reference, as the 100 kΩ channel had.

## Rail-sag error at the row's edge with five Cf1 units

With the bench corrected, the error 20 µs after a sag was 0.1000% at slow_hot in the 1 MΩ range. The sag moves `vref`, `pd` follows it and charges the photodiode's 20 pF through the feedback, and the dip of `out − vref` decays with the closed-loop time constant of the range, about R1·Cf1 (2.9 µs at slow_hot). Cf1 is now four MIM units instead of five and Cf2 nine instead of eight, so the 100 kΩ range keeps its 6.5 pF. The error is now 0.019% at slow_hot and 0.028% at worst (100 kΩ range, fast_cold), the 1 MΩ bandwidth rose from 56.2 kHz to 76.7 kHz at slow_hot, and the channel's loop margin in that range fell from 75.5° to 70.1° at fast_hot (`signoff run signoff/ulutia.toml`, extracted leaves).

## Power-up settled after 40.8 µs at slow_hot

The new `powerup` bench ramps the supply in 10 µs with four channels, both ranges, dark and at full scale. With 0.9 µA in the 1 MΩ range the output settled to 0.1% FS 40.8 µs after the ramp at slow_hot and 38.0 µs at slow_cold, over the 40 µs row (extracted leaves, before the input clamp). `inn` starts at 0 V and is lifted through R1 while `oa` is saturated, and the photocurrent takes its share of that current. The input clamp, which holds `pd` near `vref` while `oa` is at a rail, is the fix.

## Range-change undershoot resisted cheap remedies

After a change to the 100 kΩ range at 0.9 µA the output falls below its new level by 36.4 mV at tt and 56.9 mV at fast_hot (`range` bench, extracted leaves). On the schematic, slower `range_lo` edges of 200 ns, 1 µs and 3 µs moved the undershoot at tt from 32.8 mV to 32.4 mV, 32.3 mV and 33.2 mV (fast_hot 52.5 mV to 44.9 mV, with the settling to 100 kΩ stretched to 4.2 µs), and a range inverter of 1/4 or 0.42/8 devices left it at 32.7 mV. F2's NMOS gate is driven straight from `range_lo`, so F2 turns on abruptly whatever the inverter does. A precharge of `s2` cannot work, because R2 ties `s2` to `inn`: holding `s2` near `oa` or near `vref` before the change moved the 1 MΩ output by 843 mV and 488 mV. Eleven Cf2 units instead of nine lowered the undershoot to 24.8 mV at tt but cost the 100 kΩ range a fifth of its bandwidth at slow_hot (186 kHz). Nothing was changed, and the settling rows hold (13.5 µs to the 1 MΩ range and 3.6 µs to the 100 kΩ range at slow_hot).

## Channel bench left too little time after the last range change

The `channel` bench held the 1 MΩ range for 20 µs after the last range change. At slow_cold and slow_hot the output was still outside the 0.1% band at the end of that window, so the settling measure would have returned an earlier crossing. With a guard that voids the run in that case, both runs voided. The high range is now held for 40 µs.

## Sag measure printed none

`sag` took the supply voltage at the moment `oa` equalled its own maximum, and a `when` measure finds no crossing at an exact extremum, so it printed `none` at slow_hot. It now prints the least headroom of `oa` over a window.

## Bias leaf and input stage drawing errors

With 16 µm fingers and an n-tap above the diode only, the foot of the bias diode row lay more than 15 µm from a tap, and Magic reported nine latch-up errors. The diode row now has an n-tap at each side. The side taps first stopped 0.5 µm short of the top tap, which left an nsdm slot that the KLayout deck flagged, and an nsdm bridge closes it. In the input stage two gate lines shared one variable name, so the `vbp` label landed on the NMOS mirror's gate line and LVS found `vbp` on the `diode` net. The tail's gate line has its own name now.

## Leaf benches biased from a device unlike the drawn unit

The output stage's leaf bench biased the load from one 32/2 device, while the drawn unit is two 16/2 fingers, which the kit models 2.6% stronger at tt. The extracted leaf then read 51.13 µA at tt and 51.54 µA at fast_cold against 49.86 µA on the schematic. The input and output stage leaf benches now bias from two 16/2 fingers, as drawn, and read 49.86 µA.

## First cut of the clamp rang at fast_hot

The first cut of `ulutia_clamp` held every overload at tt, but at fast_hot its low side did not hold `pd`. With 1.27 µA pushed into `pd` in the 1 MΩ range, `pd` averaged 9.7 mV above `vref` instead of about 75 mV and swung back to 14.5 mV below it, so `ring_pct` read 248.7% (`overload` bench of the present form run on the first cut's netlist, fast_hot, clamp on the schematic, other leaves extracted). The first clamp as drawn differed from it in several changes made together: each ota's enable switch sits between its tail and its pair instead of at the tail's supply, the high offset current source is no longer switched, the low replica's switch sits between its current source and the replica instead of at the source's supply, the high replica's sinks have a switch of their own, the low ota's mirror is 8/1 instead of 2/1 and its replica sink 16/2 instead of 8/2, the pull-offs of the follower gates are long 0.42/4 devices instead of 2/0.15 and 4/0.15, and the resistors are 70 µm and 33 µm long instead of 100 µm and 50 µm. With them `ring_pct` read 0.019% at fast_hot. Which change cured the ringing was not isolated.

## Linearity sweep landed off the curve with the clamp

With the clamp in the channel, the dc sweep of `linearity` put single points 1.9 mV off the curve, for example 0.28 µA at tt, and read 0.30% FS where the curve is flat to 0.0004%. `signoff` runs ngspice in HSPICE compatibility (`ngbehavior=hsa`), in which every point of the sweep fell back to gmin stepping, and the stepping settled on a slightly different solution at a few points. A tighter `reltol` of 1e-6 moved the bad point but did not remove it. An iteration limit of 2000 per point kept the stepping out but made a corner run take more than 20 minutes. The bench now steps the input in a staircase of 5% of full scale, each step held 40 µs in a transient, and reads the level over the last 4 µs of each step.

## Power-up met once the clamp held pd

With the clamp in the channel, the 1 MΩ range at 0.9 µA settles 14.4 µs after the supply ramp at slow_hot (`powerup`, clamp on the schematic, other leaves extracted), against 40.8 µs without it. The pending row was removed.

## Overload excursion of pd over its row at slow_hot

With the clamp drawn, a 127 µA photocurrent rising in 5 µs in the 100 kΩ range took `pd` 0.280 V below `vref` at slow_hot against the 0.25 V row (`overload`, extracted clamp). The steady level was only 0.217 V. The output ramp of 2.5 V/µs outruns the opamp, so `pd` falls before `oa` saturates, and it goes on falling until the high detector trips and the OTA lifts `gn` to the follower's threshold. On the schematic clamp with its wire estimates the peak was 0.240 V, and three changes were tried there:

| Change | Peak at slow_hot | 1 MΩ recovery at slow_hot |
|---|---|---|
| none | 0.240 V | 8.4 µs |
| 20 µA tail on the high OTA instead of 10 µA | 0.238 V | 7.8 µs |
| offset chains of four and two units instead of six and three | 0.236 V | 11.5 µs |
| detector sinks of half the current and the 20 µA tail | 0.229 V | 6.9 µs |
| all three | 0.209 V | 11.4 µs |

All three were drawn first. With the chains of four and two units, a 10× overload in the 1 MΩ range at fast_hot held `pd` only 0.08 mV from `vref`, because the follower at 9 µA needs a smaller gate-source voltage than its replica at 5 µA per 4 µm. The opamp then came out of saturation, the detector released, and `pd` rang by 7375% of that tiny step, while the switches saw 1.984 V (`signoff run`, fast_hot). The high chain became five units and the low chain three, with the half sinks and the 20 µA tail. The peak then read 0.240 V at slow_hot, and the 10× overload at fast_hot held `pd` 18 mV below `vref` with 0.09% ringing (`overload`, extracted clamp). That clamp has since been replaced by one regulated from `pd`.

## Clamp leaf bench held vref at half the supply

`leaf_clamp` first held `vref` at half the supply, while the divider sets it at 2/9 of the supply in the channel, so the clamp's OTAs and followers were judged at a common mode the channel never gives. It read 0.227 V at slow_hot. The bench now holds `vref` at 2/9 of the supply and reads 0.228 V at slow_hot, with the level below `vref` at 127 µA moving from 198 mV to 184 mV (`signoff sim signoff/ulutia_clamp.toml leaf_clamp`, extracted clamp).

## Clamp enabled from oa acted late and cycled

With 100 ns edges the first clamp let `pd` move 1.448 V from `vref` at tt (127 µA pushed in the 100 kΩ range) and the feedback switches saw 2.131 V at fast_cold, because its followers were enabled only after the opamp had slewed `oa` to a rail. Below about 7× full scale its fixed-gate followers cycled, and `ring_pct` of `overload_moderate` read 522% at tt and 101499% at fast_hot (extracted clamp). The clamp now regulates both sides from `pd` itself (`overload_fast`, `overload_moderate`).

## Clamp regulated from pd, the attempts before the present one

Each attempt was tried on a leaf deck of its own: the clamp alone on 21 pF, `vref` at 2/9 of the supply, 127 µA drawn and pushed with 100 ns edges, staircases of 0.5 µA to 127 µA and a dc sweep of `pd` over `vref` ± 0.3 V (schematic, no wire estimates).

1. A PMOS amplifier with its gate on `pd`, fed from an NMOS follower whose gate a replica sets from `vref`, with a sink and a resistor on the follower gate. The threshold rested on current densities in weak inversion and moved about 50 mV between tt and fast_hot, and once its source was degenerated enough for stability the gain from `pd` to the gate was only 2 to 5. It held 127 µA 0.24 V below `vref` at tt, drew 90 nA at `vref` − 70 mV at fast_hot, and its pushed side conducted 5 µA at `vref` + 70 mV.
2. Window amplifiers comparing `pd` with the taps of a chain about `vref`. With low-threshold pairs the follower gate could not rise above the pair's tail node, about 0.7 V, and the NMOS follower reached 127 µA only 0.30 V below `vref` at fast_hot. Standard-threshold pairs fixed the drawn side. A PMOS follower to `vss` could not serve the pushed side: at slow_cold it needs its gate 0.55 V below a `pd` that may rise only to 0.61 V, so it must be several hundred micrometres wide, and a gate of about 2 pF cannot be brought to conduction in 35 ns within the supply row's budget. Folded through a standard NMOS mirror of 1:60 it sank only 21 µA at `vref` + 0.30 V at slow_cold, because the mirror diode left the follower no drain headroom.
3. The same with a low-threshold mirror. At slow_cold 127 µA was sunk at `vref` + 0.23 V, but at fast_hot the mirror multiplied the follower's leakage to 0.76 µA at `vref` and 100 µA at `vref` + 70 mV.

The pushed side is now a standard NMOS sink whose gate rides on `pd` through an lvt diode and 95 kΩ. Driven from its pair alone, the sink made `pd` an integrator and the loop oscillated with 0.2 V peak to peak at slow_cold. A capacitor from `pd` to the gate stopped that, but the gate then had to charge it from `vss` on a fast edge and `pd` rose 0.5 V to 0.8 V. The diode gives the follower's local feedback without a capacitor.

## Window levels followed the resistor corner

With the chain fed by a fixed 2.5 µA, its taps moved with the resistor corner: the high level sat 0.075 V above `vref` at fast_hot, and the sink leaked 2.7 nA with `pd` 70 mV above `vref`, against the 0.5 nA row. The centre tap is now held at `vref` by a small OTA, so the chain's current is `vref` over its lower part and the taps are a ratio of unit counts. The OTA first used low-threshold input devices, whose tail could not lift its output to the follower gate above the chain at fast_hot, and the centre tap sat 87 mV above `vref`; standard-threshold devices fixed that.

## Slow drift of small overloads

At 2× full scale in the 1 MΩ range at fast_hot the drawn clamp caught `pd` only 45 mV below its low level, and in between nothing but R1 held `pd`, with a time constant of about 20 µs; `ring_pct` read 11.8% from that drift. The recovery from 10× full scale took 15.9 µs at slow_hot, because `pd` had to be lifted 0.13 V through R1. A detector on `oa` (a load unit against a quarter unit) now lifts the low level to about `vref` − 16 mV and presets the follower gate just short of conduction while `oa` is at its rail. The recovery reads 13.5 µs at worst and the drift 2.8% (`overload`, `overload_moderate`, schematic). A detector tripping 0.09 V below the rail, as the first clamp's did, moved the 105% step of `linearity` 0.060 %FS at slow_hot, because the preset gate leaked into `pd`; it now trips 36 mV to 58 mV below the rail.

## The lifted level kicked out past vdd

With the detector's switch closing in a few nanoseconds, `pd` jumped 0.11 V in 10 ns when the low level moved, and Cf2 carried that onto `s2` and `out`, which rose 18 mV above `vdd` at fast_cold (`overload_fast` 1.994 V against 1.98 V). The switch's gate now rises through a weak pull-up into 0.2 pF over about half a microsecond. A smaller kick of 2.7 mV remained on the `range_lo` pin, which the system drives through about 1 kΩ: the channel of F2's and S2's NMOS halves coupled `oa`'s slew onto it. Those halves are now 6/0.5 instead of 10/1, and the pin stays below 1.98 V (`overload_fast` 1.9791 V at fast_hot, schematic). F2's on-resistance rose from 1.53 kΩ to 1.72 kΩ at slow_cold (row at most 2 kΩ).

## Headroom at 105% lost to switch leakage, not to the load

At the crossing of fast transistors, high resistors, 105 °C and 1.62 V the step at 105% of full scale read 0.316 %FS off the line (`linearity`, extracted). A wider load unit (2 × 32/2) lowered its VDSAT from 0.114 V to 0.091 V and changed nothing (0.317 %FS), and the opamp alone with an ideal feedback resistor read 0.008 %FS. The cause was the off PMOS halves of F2 and S2: with `oa` 0.128 V below `vdd`, each 10/1 low-threshold PMOS gated at `vdd` leaked 0.75 nA into `s2`, about 3.7 nA in all, which reached `inn` through R2. The PMOS side of each switch is now two halves in series with their middle held at `vss` in the high range, and the step reads 0.0106 %FS there (`signoff run signoff/ulutia_crossing.toml`). The first redraw shorted `s2` to `oa` where a shunt pushed a riser onto a capacitor bottom-plate line, and the layout script now refuses such a riser. The wider range inverter (4/0.15 and 8/0.15) keeps `range_hi` from dipping 2 mV below `vss` under the split switches' larger gate load, which had read 1.98042 V in `overload_vmax` at fast_cold.

## The first drawing of the regulated clamp rang

The first drawing of the clamp passed DRC and LVS but read `moderate_ring` 87% at tt on the extracted clamp, where the schematic read 0.03%. The window levels ran on tracks and spines beside `gk` and `gn`, and a few femtofarads from either gate onto them closed a second path around the window amplifiers: 3 fF from `gk` to `vl` alone, added to the schematic clamp, gave 5.05%, and 13 fF spread over the four level nets 67%. The levels now have a band of tracks of their own with a supply track beside them, and their spines keep three pitches from the others. Two DRC faults were met on the way: MIMs whose bottom plates touched the `vss` track broke the rule that met3 joined to a plate keep 1.2 µm from other met3, and a track no longer than its vias broke met3's minimum area.

## Fast edge and recovery pulled the low side two ways

On the extracted channel the drawn side first let `pd` move 0.243 V with 100 ns edges (`overload_fast`, fast_cold), 7 mV inside the row, and the 1 MΩ recovery took 14.8 µs at slow_hot, 0.2 µs inside. The gate of a 60/0.15 follower was most of what the window amplifier's 5 µA had to charge; a 40/0.15 follower, 127 µA at about 0.58 V of VGS, and a gate load of 16 units instead of 10, for a gain of about 14 from `pd` to the gate, brought the excursion to 0.210 V and the recovery to 14.3 µs. A preset larger than 0.6 µA would shorten the recovery again, but lets the follower conduct at `vref` with ff devices hot at 1.62 V, and a low mirror half again as wide as its diode, which holds the leak at that crossing to 0.40 nA, costs 0.5 µs of recovery. The present quarter-wider mirror leaves 0.64 nA there (design review, Q3).
