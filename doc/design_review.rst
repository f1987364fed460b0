Design review
=============

The plan was reviewed three times, each time by reviewers who read only the specification and the plan. The first review (R1 to R8) came before any circuit. The second (S1, S2) read the same plan and worked its cases by hand. The third (C1 to C6) read the plan as changed by the first cut and showed its cases with schematic simulations of its own.

The first cut changed the plan in these points, which the third review covered:

* The input pair is the kit's low-threshold PMOS (4 × 50/2 a side) with its bulk on ``vdd``, and the NMOS mirror (2 × 2.5/6 a side) and the second stage are low-threshold NMOS. A standard-threshold pair needs 1.1 V to 1.3 V of source-gate voltage at 5 µA and leaves the tail no headroom at 1.62 V.
* The range switches F2, S1 and S2 are low-threshold transmission gates, with bounds on their on-resistance over the whole swing and on their off leakage.
* The bias block filters ``vbp`` with one resistor unit and 2 pF of MIM.
* The gm, Cc and margin budget is the one the sizing code gives for the measured operating point (gm1 92 µS, gm2 570 µS, Cc 3.6 pF).
* The verification adds the ``tia_loop``, ``switch`` and half-scale rows.

Each status in this document gives the present state of the design. Its figures come from the benches named, each run alone at the corner named on the extracted leaves with the reference and the wires between the leaves schematic, unless the status names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 36 8 26 17 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - A mirror load scaled from the second stage (about 5 µm² a device) gives about 50 pA of flicker noise alone, and the noise row fails near 57 pA.
     - serious
     - Mirror devices of 30 µm² a side near 0.2 V overdrive, sized apart from the second stage.
     - ``noise`` at tt, with each group's contribution printed by ``model/noise_report.py``.
     - closed: 28.2 pA extracted at tt. On the schematic 28.1 pA, of which the NMOS mirror gives 12.4 pA (``make noise-breakdown``)
   * - R2
     - The larger mirror's pole near 18 MHz sits close to an 8.7 MHz GBW and takes 16° of margin.
     - serious
     - GBW lowered to about 4 MHz, Cc from the quadratic in Cc/CL for a 9° lag from p2.
     - ``loop`` at every corner, with the sizing code's lags printed beside ``pm_deg``.
     - closed: 63.5° worst (fast_hot)
   * - R3
     - With resistors 20% high at 105 °C and 1.62 V, full scale reaches 1.43 V and clips against a load that needs 0.2 V.
     - serious
     - Corner slow_hot, a weak-inversion PMOS unit, Ron of F2 at most 2 kΩ at the top of the swing.
     - ``linearity`` at 1.62 V and ``step`` at every corner, both printing the load's VSD at full scale.
     - closed: 0.195 V of VSD at slow_hot, 0.0022 %FS
   * - R4
     - A ±20% window on the pulse transimpedance is narrower than the untrimmed res_high_po spread.
     - serious
     - ±30% window, units 1.41 µm wide.
     - ``step`` at every corner. Crossing runs outside CI.
     - closed: 835 kΩ (fast_cold) to 1182 kΩ (slow_hot) at the corners, and 822 kΩ to 1201 kΩ at the crossings (``make crossings``, recorded in ``doc/corners.md``)
   * - R5
     - Phase margin is worst with fast devices, the MIM low and cold, a case no corner held.
     - serious
     - Corner fast_cold.
     - ``loop`` at fast_cold.
     - closed: 65.9°
   * - R6
     - A bench photodiode without a junction drove ``inn`` to −7.6 V on a range change at full scale.
     - minor
     - Junction that clamps in forward bias beside the 20 pF and 1 GΩ.
     - ``overload`` bench (D1).
     - closed for the fixture, whose photodiode clamps in forward bias in every bench. The overload record left ``step`` for the ``overload`` bench of the input clamp (D8)
   * - R7
     - Power-up was said to settle in 1.6 µs, but ``inn`` is lifted through R1 while ``oa`` is saturated.
     - minor
     - First pulse 50 µs after the ramp.
     - ``channel`` at tt, ``powerup`` at every corner.
     - closed: 10.3 µs to 0.1% FS after the ramp, dark, 1 MΩ range (``channel``, tt). The ``powerup`` row holds both ranges, dark and lit, at every corner (D7)
   * - R8
     - White noise budgeted at 16 nV/√Hz, while the pair alone gives that and the mirror adds more.
     - minor
     - Budget of about 20 nV/√Hz.
     - ``noise`` with contributions.
     - closed: pair 7.2 pA (``make noise-breakdown``, schematic)
   * - S1
     - At slow_cold the standard thresholds add up to more than 1.62 V, so standard transmission gates are off in mid-swing. F2 then conducts only near the top and half-scale pulses come out about 10% small, while no row looks there.
     - serious
     - Low-threshold devices in F2, S1 and S2, sized for Ron over the whole swing at every corner. Half-scale pulses in ``step`` compared with full scale.
     - ``switch`` rows ``ron_force``, ``ron_sense_high``, ``ron_sense_low`` and ``switch_leakage``, and ``step`` rows ``halfscale_1meg`` and ``halfscale_100k``, at every corner. Planted fault ``standard_switches`` (F2 reads 886 kΩ at slow_cold).
     - closed: F2 1.52 kΩ and S1, S2 6.8 kΩ at slow_cold, half-scale error 0.026% worst
   * - S2
     - With Cf2 unconnected the low range has Q near 1 and overshoots by about 18%, but ``loop`` tests only the opamp and the bandwidth row has only a minimum.
     - serious
     - Loop margin of the whole channel, photodiode and sampler in place, in both ranges, at least 55° at every corner.
     - ``tia_loop``, rows ``tia_pm_1meg`` and ``tia_pm_100k``. Planted fault ``cf2_open``, under which the low range reads 37.5° at fast_hot and overshoots by 29%.
     - closed: 64.8° worst (low range, fast_hot)
   * - C1
     - The inverting input's gates add 0.64 pF at ``oa`` in unity feedback and gm2 falls at 105 °C, so the opamp of the changed plan has 55° at fast_hot, at the limit before any layout.
     - serious
     - Cc raised from 3.1 pF to 3.6 pF and the second stage to 50 µA (gm2/gm1 near 6). The nulling resistor that the review suggested is not used, because the design keeps the plain Miller capacitor. The sizing code counts the gate capacitance in CL.
     - ``loop`` at every corner with the sizing prediction beside it.
     - closed: 63.5° at fast_hot. ``make sizing`` on the schematic predicts 65.2° there against 63.5° simulated, 1.7° apart
   * - C2
     - A photodiode junction with 1 pA saturation current leaks 14 nA at 105 °C, which alone takes 16 mV of output at slow_hot.
     - serious
     - The bench junction is fixed at 10 fA (n = 1.05). Its dark current with the 1 GΩ shunt is printed beside the offset (``pd_dark_pa``). A photodiode that leaks more is a signal the system subtracts, not an amplifier offset.
     - ``offset`` with ``pd_dark_pa``.
     - closed: 0.45 nA at slow_hot, 0.53 nA at fast_hot (``offset``, two samples at each)
   * - C3
     - At the crossing ff, 105 °C, 1.62 V the pair keeps only 0.15 V and the systematic offset reaches 2.3 mV.
     - minor
     - Crossing runs before the corners count as closed.
     - Crossing runs of ``offset`` and ``loop``.
     - closed: 63.5° and a 3σ offset of −2.7 mV to +4.8 mV at fast_lowvdd_hot, extracted leaves (doc/corners.md)
   * - C4
     - A range change with current present does not settle monotonically. High to low dips about 1% FS, low to high first moves the wrong way.
     - minor
     - Range-change dip and settling recorded rather than claimed monotonic.
     - ``channel`` prints ``range_settle_low_us``, ``range_settle_high_us`` and ``range_dip_mv``, and the ``range`` rows hold the settling at every corner (D3).
     - closed: 2.8 µs and 8.7 µs to 0.1% FS at tt, 3.6 µs and 13.5 µs at slow_hot, and 35.9 mV below the new level at tt (``range``)
   * - C5
     - In overload ``oa`` goes to VDD − 3 mV, not VDD − 0.15 V, and the photodiode does not clamp at twice full scale.
     - minor
     - The model's output limit must come from the simulated rail.
     - ``step`` overload record, and the model when it is built.
     - closed: the ``model`` bench fits the limits from a DC sweep of the opamp at each corner, 1.0 mV to 1.8 mV below ``vdd`` and 7.4 mV to 17.7 mV above ``vss`` (``model/fitted``, ``make model-params``)
   * - C6
     - ``vref`` was said to settle in 1.6 µs, which is one time constant. Settling to 0.1% takes about 11 µs.
     - minor
     - Power-up judged on the whole channel.
     - ``channel`` at tt, ``powerup`` at every corner.
     - closed: 10.3 µs to 0.1% FS (``channel``, tt), and the ``powerup`` row at every corner (D7)

Review of the first cut, and of the layout and model plan
---------------------------------------------------------

The first cut was read as a designer would read it, from its netlists, the ``channel`` waveforms and runs at crossings and under a sagging rail. The plan's sections on layout, the model and the datasheet then went to one reviewer who read only the specification and those sections. The rows below are that review's findings with their status in this project.

.. list-table::
   :header-rows: 1
   :widths: 5 36 8 26 17 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - F1
     - ``loop`` read operating points and wire estimates by device name for the sizing comparison, and the noise report grouped devices by name, which voids both once the leaves are extracted and renumbered.
     - serious
     - ``loop`` measures the margin alone. The sizing comparison (``benches/sizing.sp``) and the per-device noise report run from ``sweeps/design.toml`` with ``--schematic`` only, as ``make sizing`` and ``make noise-breakdown``.
     - ``signoff run`` with layout keys set, and the two make targets.
     - closed for the sign-off, whose ``loop`` reads no device. ``make noise-breakdown`` runs (28.1 pA at tt). ``make sizing`` runs at the five corners, with its prediction within 1.9° of the simulated margin
   * - F2
     - Tian's formula was written out three times with no test, and its sign was wrong once.
     - serious
     - One copy, ``benches/tian.inc``, sourced by ``loop``, ``tia_loop`` and ``sizing``.
     - ``tests/test_tian.py`` runs ``tests/cases/tian_two_pole.cir``, a two-pole loop of ideal elements loaded on both sides of the break, and compares the margin with the analytic loop (70.49°, within 0.5°). A deliberate sign flip, applied by the test to a copy, fails the low-frequency gain by more than 1% and the margin check.
     - closed: agreement to 1e-4°
   * - F3
     - VDD falling from 1.8 V to 1.62 V in 1 µs at full scale dipped ``out − vref`` by 16% FS, and no bench looked at a sagging rail.
     - serious
     - ``sag`` bench in both ranges at every corner, rows ``sag_error_1meg`` and ``sag_error_100k`` (at most 0.1% FS 20 µs after the sag). The reference filter is 20 pF, chosen for this case (README, section Reference filter).
     - ``sag`` at every corner.
     - closed: 0.017% in the 1 MΩ range at slow_hot, its worst corner, with four Cf1 units on the present bench. ``doc/failures.md`` gives the figures of the earlier cuts and benches
   * - L1
     - Once the leaves are drawn, every run still simulates the reference, the levels above and the wires between leaves from the schematic, and a figure called extracted would hide that.
     - medium
     - Each figure in the README, the datasheet and the curves' captions says that it comes from the extracted leaves with the reference and the wires between leaves schematic, and ``doc/plot_datasheet.py`` refuses a run whose netlist is of another kind.
     - README and datasheet tables.
     - closed in the documents; drawing the reference and assembling the channel are still to come
   * - L2
     - With Cf1 taken as its MIM value, a lumped model reads the 1 MΩ bandwidth about 10% low, because the resistor body lowers the effective Cf1 and a fit of the opamp cannot absorb it.
     - serious
     - The ``model`` bench fits R1, R2, the effective Cf1 and Cf2 and the shunt capacitances from the feedback leaf's simulated admittance at each corner, and the model puts half of each resistor's body capacitance at each end. ``tests/test_model_fit.py`` checks the fit on a 40-section ladder against Cf − Cb/6 and Cb/2.
     - ``model`` rows in both ranges at every corner.
     - closed: at most 0.59% (1 MΩ) and 2.83% (100 kΩ, fast_hot), and the fitted Cf1 is 1.93 pF for 2.0 pF of MIM at tt (``make model-params``)
   * - L3
     - ``ulutia_bias`` had no ground port, so the substrate capacitance of its MIM and wires would land on an unlabelled node.
     - medium
     - ``ulutia_bias vdd vss ibias vbp``, with a substrate tap on ``vss``. The filter resistor now sits on the substrate with its body on ``vss``.
     - LVS of ``ulutia_bias``, and every extracted run.
     - closed: ``signoff/ulutia_bias.toml`` passes DRC and LVS with four ports
   * - L4
     - Wire estimates in a drawn leaf fail LVS, and the noise row must also hold on the schematic while a layout key makes every run extracted.
     - medium
     - The leaves' own estimates are removed, and the wires between leaves keep estimates in ``ulutia_amp`` and ``ulutia``. The noise row on the schematic leaves is the configuration ``signoff/ulutia_schematic.toml``, which has no layout key, so signoff judges the schematic there (S1).
     - ``noise`` (extracted) and ``noise_schematic`` of ``signoff/ulutia_schematic.toml`` at tt.
     - closed: 28.1 pA on the schematic and 28.2 pA extracted, at tt
   * - L5
     - Magic extracts a p+ poly body as ``res_high_po`` with its own length rule, and a width-named variant only at its exact width, so a schematic unit of another name or length fails the device match.
     - minor
     - One unit drawn and extracted before the row.
     - LVS of ``ulutia_feedback`` and ``ulutia_bias``.
     - closed: Magic reports a 1.41 µm body as ``sky130_fd_pr__res_high_po_1p41`` with l equal to the length of the resistor marker, so the schematic units use that name with l = 240.02 µm, and both leaves pass LVS

Review of the changed plan
--------------------------

The mirror resizing, the 20 pF reference, the bias port, the wire estimates and the verification changes were given, with the specification and nothing else, to one reviewer who had no part in them. It built its own decks from the plan's figures and the kit, including a two-pole macro model for the cases that needed the opamp.

.. list-table::
   :header-rows: 1
   :widths: 5 36 8 26 17 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - G1
     - The ``sag`` bench stepped only from 1.8 V to 1.62 V and never brought the rail back. A step over the whole supply range, 1.98 V to 1.62 V, roughly doubles the error (0.07% to 0.09% of full scale in the reviewer's macro model), and on the recovery ``oa`` reaches VDD − 0.15 V.
     - medium
     - The ``sag`` bench now falls from 1.98 V to 1.62 V and comes back to 1.98 V at every corner, and its rows take the worse of the two errors 20 µs after each edge. It also prints the peak of ``oa`` on the recovery.
     - ``sag`` at every corner, extracted leaves.
     - closed: 0.017% in the 1 MΩ range at slow_hot, with four Cf1 units and each channel on its own bias (the 0.030% first given here came from a bench that fed two channels from one bias reference, see below). ``oa`` peaks at 1.88 V with VDD at 1.98 V and recovers
   * - G2
     - The schematic noise figure is produced by ``signoff sim`` and no row of ``signoff run`` judges it.
     - medium
     - The row on the schematic is ``noise_schematic`` of ``signoff/ulutia_schematic.toml``, a configuration with no layout key that ``make test`` signs off whole (S1). It replaced a stand-in run by ``signoff sim --schematic``, which stood in ``signoff/pending`` with a ``tool:`` reason.
     - ``signoff run signoff/ulutia_schematic.toml`` in ``make test``.
     - closed: 28.1 pA at tt, met (``signoff sim signoff/ulutia_schematic.toml noise``), and the row has left ``signoff/pending``
   * - G3
     - With their estimates removed for LVS, the schematic leaves were simulated with no wire load inside them, while the specification asks for estimated wire loads on schematics.
     - medium
     - ``design/wires/estimates.py`` writes each drawn leaf's schematic with its estimates into ``design/wires``, and ``signoff/ulutia_schematic.toml`` and ``sweeps/design.toml`` simulate those copies. LVS and the extracted runs use ``design/``.
     - ``noise_schematic``, ``make noise-breakdown``, and ``signoff sim sweeps/design.toml loop --schematic``.
     - closed: 63.5° at fast_hot and 28.1 pA at tt on the schematic with estimates
   * - G4
     - The plan's mirror rule (30 µm² a device, overdrive near 0.2 V, gm3/gm1 at most 0.45, pole near 18 MHz) no longer holds for 3.75/4 units, and the margin at fast_cold was not reported.
     - minor
     - The input stage's comments and the README give the new figures: 15 µm² a unit and 30 µm² a side, gm3/gm1 of 0.66, a mirror pole near 28 MHz (``make sizing`` at tt). The margin is reported at every corner.
     - ``loop`` at every corner.
     - closed: 65.9° at fast_cold extracted
   * - G5
     - A sag in the dark pulls ``oa`` down to about 0.18 V in the reviewer's model, the bottom of the output range, and no bench looked at it.
     - minor
     - The ``sag`` bench carries a third channel in the dark and prints its error and the lowest ``oa``.
     - ``sag`` at every corner.
     - recorded: ``oa`` falls to 0.019 V at fast_cold and the error 20 µs after each edge is 0.024% at worst (fast_hot)
   * - G6
     - Figures tied to the 40 pF reference (settling in 1.6 µs, a 16% dip, the 51 pF MIM budget) are out of date.
     - minor
     - The README gives the figures of the 20 pF reference.
     - text
     - closed

Review of the feedback capacitor change
---------------------------------------

The ``sag`` bench first fed its 1 MΩ channel and its dark channel from one 5 µA reference, so each ran at half bias. With its own reference the 1 MΩ channel read 0.09997% at slow_hot, at the edge of the 0.1% row (``doc/failures.md``). Cf1 then went from five MIM units to four and Cf2 from eight to nine, which keeps the 100 kΩ range's 6.5 pF and shortens R1·Cf1, the time constant with which the dip after a sag decays. The plan with this change, and the specification, went to one reviewer who had no part in it. It built a substitute channel from the plan's figures and the kit's models (3.7 MHz and 77° at tt), since the project's netlists were not given to it.

.. list-table::
   :header-rows: 1
   :widths: 5 36 8 26 17 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - H1
     - A change from the high to the low range at 0.9 µA undershoots. Closing F2 puts Cf2's charge onto ``inn``, and with 4.5 pF behind F2 and less on Cf1 the dip below the new level grows (31.5 mV against 10.5 mV at tt in the reviewer's channel), so the plan's claim that the output settles monotonically does not hold.
     - medium
     - Not changed. The ``channel`` bench prints the dip and the settling time after each range change. On the extracted leaves the dip is 36.7 mV at tt, 28.8 mV at slow_hot and 41.5 mV at fast_cold, against 12.5 mV and 20.8 mV (tt, fast_cold) with five Cf1 units, which also undershot. The output is within 0.1% of full scale 2.8 µs after the change at tt and 3.6 µs at slow_hot (2.5 µs before), well inside a 100 µs LED phase, and the change back to 1 MΩ now settles in 8.7 µs instead of 13.5 µs at tt. The reviewer's remedy, a slower edge on F2's gates, was not tried. The datasheet gives the dip.
     - ``range`` at every corner, extracted leaves.
     - closed by the ``range`` rows (D3), 3.6 µs to the 100 kΩ range at slow_hot. The undershoot is printed, 35.9 mV at tt and 56.4 mV at fast_hot
   * - H2
     - With R1·Cf1 shorter, the part of the sag error that is left is the static shift of ``out − vref`` with VDD. In the low range it comes from F2's on-resistance changing with its gate drive, and a small F2 (the reviewer's substitute) reads 0.101% at fast_cold.
     - minor
     - The drawn F2 (60/1 and 40/1) keeps the 100 kΩ range at 0.028% at fast_cold, its worst corner. F2 must not shrink without this row being run at every corner.
     - ``sag`` at every corner.
     - recorded: 0.028% worst
   * - H3
     - The plan's budget still gives Cf1 as 2.4 pF with 76 kHz and 57 kHz of bandwidth, and says that the resistor body lowers Cf1 by about 8%.
     - minor
     - The README, the datasheet and the netlist give the figures of four units: 1.93 pF effective at tt from the ``model`` bench's fit (the body takes about 0.07 pF), 104.9 kHz at tt and 76.7 kHz at slow_hot.
     - ``model`` and ``ac`` at every corner.
     - closed in the project's documents

The reviewer also found sound, in its channel: the sag error with four units (0.017% at slow_hot against 0.092% with five), the mirror-image error on the recovery, recovery of the dark channel with ``oa`` at its bottom rail, the effective Cf1 flat from 1 kHz to 1 MHz, no peaking in the 1 MΩ range at any corner, the 100 kΩ range unchanged within 1%, and the common centroid of both capacitors. It did not check the project's own opamp and switches, the layout's coupling between ``oa`` and ``s2`` in the array, the loop margins, the noise or the crossings.


Review of the signed-off channel
--------------------------------

The signed-off channel was read as a designer would read it, from its netlists and extracted leaves, the waveforms of ``step``, ``channel``, ``sag``, ``loop`` and ``tia_loop`` at every corner and device operating points. It was also tried as a new user and an integrator would try it. The plan's section beyond the specification (input clamp, ambient-light cancellation, the whole channel drawn, power-down) then went to one reviewer who read only the specification and that section. K2 to K5 belong to later steps and are not repeated here.

.. list-table::
   :header-rows: 1
   :widths: 5 36 8 26 17 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - D1
     - 3× full scale in the 1 MΩ range pulls ``pd`` to −0.33 V (tt) and −0.40 V (slow_cold) while ``oa`` sits at VDD, so F2 and S2 see 2.06 V to 2.31 V, and recovery to 0.1% FS takes 18.7 µs to 26.1 µs.
     - serious
     - First clamp, since replaced by the clamp regulated from ``pd`` (see the review of the regulated clamp below). The input clamp ``ulutia_clamp``: an NMOS follower from ``vdd`` and a PMOS follower to ``vss`` on ``pd``, each gate held by an OTA against a replica set back from ``vref`` by a resistor chain, and each enabled by a detector on ``oa`` with hysteresis. The high detector is a load unit with its source on ``oa``, so its threshold follows the output stage's headroom. While disabled the follower gates sit at the rails. The clamp is drawn (7822 µm², DRC and LVS clean).
     - ``overload`` rows ``overload_vmax``, ``overload_pd``, ``recovery_high``, ``recovery_low`` and ``overload_ring`` at every corner, and the clamp's own configuration ``signoff/ulutia_clamp.toml``.
     - closed: met at every corner on the extracted leaves (``signoff run signoff/ulutia.toml``). The switches see at most 1.979 V (fast_cold), ``pd`` moves at most 0.240 V from ``vref`` (slow_hot), the recovery takes at most 11.8 µs and 3.9 µs (slow_cold) and the clamped state rings by at most 0.12% (fast_cold). The clamp alone holds ``pd`` within 0.228 V at 127 µA (slow_hot, ``signoff run signoff/ulutia_clamp.toml``). The excursion row passed only after the detector and the high OTA were made faster (``doc/failures.md``), and its margin is 10 mV. The clamp's leakage at fast_hot leaves the offset at −2.90 mV to +4.18 mV (3σ of 30 samples, ``signoff sim signoff/ulutia.toml offset --corner fast_hot``) and the linearity at 0.0015 %FS. The switch rows come from the feedback leaf alone, so they cannot show the clamp's leakage. Not run: ``overload`` with mismatch.
   * - D2
     - Supply ripple reaches ``out − vref`` at +4.7 dB near 126 kHz in the 1 MΩ range at tt and +6.1 dB at fast_hot.
     - medium
     - No change to the reference, which the ``sag`` rows need fast. The supply-rejection deck is now the ``psr`` bench of the sign-off, which prints the largest transfer in each range and the band where it exceeds 0 dB, with stretch rows at 0 dB. The datasheet states the rail's ripple limit in that band.
     - ``psr`` stretch rows ``psr_1meg`` and ``psr_100k`` at every corner.
     - recorded: +6.1 dB at fast_hot, above 0 dB from 45 kHz to 366 kHz (1 MΩ range, stretch row missed, gates nothing). The 100 kΩ range stays at −8.6 dB or below. The datasheet gives the ripple limit in that band (section Supply rejection)
   * - D3
     - The range-change undershoot is 57.4 mV at fast_hot against 36.7 mV at tt, and only three corners were recorded.
     - medium
     - A ``range`` bench at every corner with rows of the project's own: at most 15 µs to settle to 0.1% FS after a change to the 1 MΩ range and 5 µs after a change to the 100 kΩ range, with 0.9 µA present. Slower ``range_lo`` edges, a weaker range inverter, a precharge of ``s2`` and more Cf2 units were tried (``doc/failures.md``); only more Cf2 reduced the undershoot, at a fifth of the low range's bandwidth, so nothing was changed.
     - ``range`` rows ``range_settle_1meg`` and ``range_settle_100k`` at every corner.
     - closed: met at every corner, at most 13.5 µs to the 1 MΩ range and 3.6 µs to the 100 kΩ range (slow_hot). The undershoot is 35.9 mV at tt and 56.4 mV at fast_hot (``range`` at each corner)
   * - D4
     - At slow_hot and 1.62 V the output load keeps 0.194 V of VSD against 0.147 V of VDSAT at full scale, so the channel leaves saturation 4% above full scale.
     - medium
     - Every PMOS mirror unit is 32/2 instead of 16/2, so the load's VDSAT is lower at the same current. ``linearity`` prints ``headroom_pct``, the deviation from the line at 105% of full scale at 1.62 V.
     - ``linearity`` row ``headroom_105`` at every corner.
     - closed: ``headroom_105`` reads at most 0.0086 %FS (slow_hot) at 1.62 V, and ``linearity`` at most 0.0025 %FS, both from a staircase of settled steps that replaced the dc sweep (``doc/failures.md``). At 105% of full scale the load keeps 0.141 V at slow_hot
   * - D5
     - The bias MIM is 31 µm a side and the reference's two are 70.5 µm, beyond the kit's 30 µm device.
     - minor
     - The bias capacitor is two 22 µm units. The reference is not drawn yet, and its capacitor will be split into units of at most 30 µm when it is.
     - LVS of ``ulutia_bias``.
     - closed for the bias leaf; open for the reference until it is drawn
   * - D6
     - The PMOS mirror was drawn as 2 × 8/2 in the bias diode, 4 × 8/2 in the tail and 10 × 16/2 in the load, so the 10:1 ratio rested on unlike layouts.
     - medium
     - One drawn unit everywhere: two 16/2 fingers sharing the drain, with a dummy unit at each end of each row, and the schematics list the same two fingers. No replica diode is drawn beside the load row, because the output stage has no reference current of its own: a diode on ``vbp`` there would take part of the 5 µA, and any other connection needs a port.
     - ``supply`` and ``loop`` rows, and the output stage's leaf row.
     - closed: ``supply`` reads 71.3 µA to 75.8 µA over the five corners, ``loop`` 63.5° at worst (fast_hot), and the output stage's leaf row 49.86 µA to 49.87 µA at tt, slow_hot and fast_cold (``leaf_output`` on the extracted leaf)
   * - D7
     - Power-up was checked dark, in the 1 MΩ range, at tt only, and the bench's ideal 5 µA sink pulled ``ibias`` to −1.25 V before the rail rose.
     - medium
     - The fixture's bias source is a sink that falls to zero at 0 V, and the ``powerup`` bench ramps the supply with four channels, both ranges, dark and at full scale.
     - ``powerup`` row at every corner, at most 40 µs.
     - closed: with the input clamp the row is met at every corner, at most 14.3 µs (slow_hot, 1 MΩ range dark), against 40.4 µs without the clamp, and the row has left ``signoff/pending``
   * - D8
     - ``sag`` printed ``vdd_at_peak=none`` at slow_hot, and ``step`` measured its recovery with ``fall = last`` and no window.
     - minor
     - Windows on every settling and extremum measure of ``sag``, ``step``, ``channel``, ``powerup``, ``range`` and the settling curve, and a guard that makes a settling measure fail, and so void the run, when the output is still outside its band at the end of the window. The step bench's overload recovery moved to the ``overload`` bench.
     - ``sag``, ``step``, ``channel``.
     - closed: a run whose output had not settled was voided, as intended
   * - N1
     - On a system Python that refuses pip every make target stopped at ``make deps``, ``SIM_FLAGS`` reached three targets, and the README gave its two commands last and a stale power-up figure.
     - medium
     - The Makefile keeps the Python packages in a virtual environment under ``build/`` and puts it first on ``PATH``, every ``signoff`` line takes ``SIM_FLAGS``, and the README opens with the design, its results and the two commands. The results table is written from the run by ``doc/results.py``.
     - ``.ci/run`` on a clean clone with an empty HOME.
     - closed: ``.ci/run`` on a clean clone with an empty HOME passed in 5 min 23 s, with every configuration ending SIGNOFF PASS, and ``make results`` wrote the table from the signed-off run with the clamp drawn. The ``python3`` on that machine accepts pip, so the refusal of PEP 668 was not reproduced; the venv is built and used either way. ``make sim`` took 21.2 s and 22.0 s of CPU time in two runs
   * - N2
     - The datasheet gave timing at tt only, no noise for the 100 kΩ range, supply current at tt only, no rule for sampling ``out`` against ``vref``, and no fitted model parameters outside a run folder.
     - medium
     - Worst-corner timing, noise of both ranges (the ``noise`` bench now prints the 100 kΩ range too), supply current at every corner, an ADC interface section, the control pins' levels, the model's limits, and the fitted parameter sets of the five corners in ``model/fitted``, written by ``model/params.py`` (``make model-params``).
     - ``make datasheet``, ``make model-params``.
     - closed: timing at the worst corner, the noise of both ranges and the supply current at each corner (``noise``, ``supply`` and ``ds_settle`` run alone at each corner), the ADC interface, the range pin, the ripple limit, the model's limits and an input clamp section, all with the drawn clamp in the channel. ``make datasheet`` redrew the curves and ``make model-params`` wrote ``model/fitted`` at the five corners, both after the clamp was drawn
   * - S1
     - Four configurations in ``signoff/`` were not run by CI, and the schematic noise row carried a ``tool:`` reason that is no limit of the command.
     - serious
     - ``signoff/`` holds only what CI signs off, and ``make test`` runs every configuration in it whole. The configurations of make targets moved to ``sweeps/``. The noise row on the schematic leaves with their wire estimates is the configuration ``signoff/ulutia_schematic.toml``, with its own typical corner, and ``noise_schematic`` left ``signoff/pending``.
     - ``.ci/run``.
     - closed: ``sweeps/`` holds the crossings, datasheet, design and records configurations. ``.ci/run`` on a clean clone ran ``signoff run`` on all seven configurations of ``signoff/`` (the channel, five leaves with the clamp, and the schematic noise row), and each ended SIGNOFF PASS. ``signoff/pending`` is empty. ``noise_schematic`` reads 28.9 pA at tt. That was the count then; ``signoff/ulutia_crossing.toml``, the one crossing that gates CI, has since made it eight.
   * - A1
     - About 15% of the comments were bare labels, netlist comments carried design history, the results table stood twice and had drifted, and ``benches/model.py`` sat beside ``benches/model/``.
     - minor
     - Netlist comments are labels with one reason where a size needs it, and the history is in ``doc/failures.md``. The results table is generated into the README and the datasheet. The model bench is ``benches/fit_model.py``, run as a module. Every Python bench and test runs its decks through ``model.measure.run_deck``, and no script edits ``sys.path`` (``pytest.ini`` puts the project's root on the path of the tests). The layout script names the resistor length once.
     - read at the next review.
     - closed
   * - K1
     - A clamp whose current is set by ``oa`` adds a transconductance to the feedback path, and the channel's margin falls to −1.7° (tt) and −4.9° (slow_hot) at 10× full scale in the 100 kΩ range.
     - serious
     - First clamp, since replaced by the clamp regulated from ``pd`` (see the review of the regulated clamp below). The clamp holds ``pd`` itself with an NMOS and a PMOS follower that ``oa`` only enables, through detectors with hysteresis. No current set by ``oa`` reaches ``pd``. While disabled the followers' gates sit at the rails.
     - ``overload`` row ``overload_ring`` in both ranges and both directions.
     - closed: ``overload_ring`` reads at most 0.12% over both ranges and both directions at every corner (fast_cold). With offset chains of four and two units, a 10× overload in the 1 MΩ range at fast_hot held ``pd`` at ``vref``, the detector released and re-enabled the clamp, and the ring read 7375%. The chains of five and three units hold ``pd`` 18 mV below ``vref`` there, the smallest margin of the clamp

Review of the clamp, and of the clamp's plan for fast edges
-----------------------------------------------------------

The first clamp was read from its netlist, its drawing, the ``overload`` bench and its waveforms, the operating points of the ``offset`` bench and runs of the project's benches with other stimuli (edges of 1 µs and 100 ns, overloads of 2×, 4× and 7× full scale). The plan's clamp section was then changed and went to one reviewer who read only the specification and the whole plan. E1 to E4 are findings on the first clamp, R1 to R5 findings on the changed plan. Unless a status names another run, its figures come from ``signoff run signoff/ulutia.toml`` with every leaf but the reference extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 36 8 26 17 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - E1
     - With 100 ns edges the clamp acts about 0.7 µs late, after the opamp has slewed ``oa`` to its rail, so ``pd`` moves 0.81 V (90 µA drawn, 100 kΩ range, tt) and 1.45 V (127 µA pushed), and the switches see 2.14 V at fast_cold.
     - serious
     - Window amplifiers compare ``pd`` itself with levels 0.08 V below and 0.13 V above ``vref`` and drive an NMOS follower and an NMOS sink, whose gates rest at ``vss``.
     - ``overload_fast`` rows ``fast_vmax``, ``fast_pd``, ``fast_recovery_high`` and ``fast_recovery_low`` at every corner.
     - closed: on the extracted clamp, with 100 ns edges, ``pd`` moves at most 0.210 V (fast_hot), the switches see at most 1.979 V (fast_hot), and the recovery takes at most 14.3 µs and 4.4 µs (slow_hot); with 5 µs edges 0.163 V, 1.979 V, 14.0 µs and 4.3 µs. The recovery's margin is the smallest: over 8 mismatch samples at each of slow_hot and slow_cold it read at most 14.55 µs (``doc/corners.md``)
   * - E2
     - Below about 7× full scale the enabled follower's level reaches ``vref`` and the clamp cycles (2× full scale, 1 MΩ range, tt; 2× and 4× in either range at fast_hot).
     - serious
     - Each gate regulated from ``pd``, no enable and no latch, and a rail detector with a few millivolts of hysteresis.
     - ``overload_moderate`` row ``moderate_ring`` at every corner.
     - closed: ``moderate_ring`` reads at most 1.16% over the five corners (slow_hot) and 0.008% at the crossing of ff, 1.62 V, 105 °C and resistors high (``signoff sim sweeps/crossings.toml overload_moderate``)
   * - E3
     - 7 of 30 ``offset`` samples at tt find their operating point only by ngspice's transient fallback, and one reads +3.31 mV there against −1.04 mV after 3 ms of transient.
     - serious
     - Every node of the clamp has a DC path, with no switched tails, pull-offs or latches.
     - signoff's notes on every configuration, and the ``offset`` row.
     - closed: ``make test`` notes no transient fallback in any configuration, and the 300 offset samples at tt all converge by gmin stepping; their σ fell from 1.80 mV to 1.15 mV (``make mismatch``)
   * - E4
     - At the crossing of fast transistors, high resistors, 105 °C and 1.62 V the step at 105% of full scale reads 0.316 %FS off the line.
     - medium
     - The cause was the off PMOS halves of F2 and S2 leaking into ``s2`` with ``oa`` near ``vdd``, not the load: a wider load unit changed nothing. Each PMOS side is now two halves in series with their middle held at ``vss`` in the high range.
     - ``headroom_105`` and ``linearity`` at that crossing, ``signoff/ulutia_crossing.toml``; the crossing in ``make crossings``.
     - closed: 0.0106 %FS and 0.0034 %FS there (``signoff run signoff/ulutia_crossing.toml``); ``headroom_105`` at most 0.0042 %FS over the five corners
   * - R1
     - A 100 ns gate edge on a DAC unit's drain switch turns the unit over in 15 ns to 30 ns, and the off unit's drain dumps its charge into ``pd``.
     - serious
     - The DAC steers each unit between ``pd`` and a dump node near ``vref``, with an output-current edge of at least 100 ns.
     - a ``dac`` figure for the output-current edge; the fast-edge rows.
     - open: belongs to the ambient-light cancellation's DAC, which must close it
   * - R2
     - A follower with a fixed gate moves its level by n·UT per e-fold of current, so small overloads cycle, and a SAR trial 20 LSB to 60 LSB from the ambient sees ``out`` toggle at its decision.
     - serious
     - Gates regulated from ``pd``, and ``alc`` ambients that put a trial 20 LSB to 60 LSB away.
     - ``moderate_ring``; the ``alc`` residual.
     - closed for the clamp, as E2; the ``alc`` part belongs to the ambient-light cancellation
   * - R3
     - A follower gate held a few hundred millivolts short of conduction leaks 1 nA to 30 nA at fast_hot, and no channel row sees it.
     - serious
     - Gates at ``vss`` within the swing, a sink of standard threshold, a low mirror whose output is half again as wide as its diode, and a leaf row of the clamp's current into ``pd``.
     - ``clamp_leak`` in ``signoff/ulutia_clamp.toml``, at most 0.5 nA with ``pd`` at ``vref`` and ``vref`` ± 70 mV, at tt, slow_hot, fast_cold and fast_hot.
     - closed at the row's corners: 0.30 nA at fast_hot and 0.22 nA at slow_hot (``signoff run signoff/ulutia_clamp.toml``). At 1.62 V the low level comes within 2 mV of the test point, and the crossings of ff and 105 °C read 0.64 nA with the resistors high (Q3)
   * - R4
     - In power-down ``pd`` is grounded while ``vref`` holds 0.4 V, so a window on ``pd`` reads an overload and a gate near conduction carries tens of microamperes into the ground switch.
     - serious
     - The clamp forced off while ``enable`` is low and released after the ground switch opens.
     - the power-down current rows.
     - open: belongs to the power-down step, which must close it
   * - R5
     - The PMOS follower's gate carries about 1.9 pF, and at 20 µA half its swing takes 80 ns against about 35 ns.
     - serious
     - No PMOS follower: the pushed side is an NMOS sink whose gate is about 0.1 pF and swings up from ``vss``, driven by a 10 µA tail, and the drawn follower is a 40/0.15 device. The clamp's standing current is counted in the supply row.
     - the fast-edge rows at slow_cold; ``supply``.
     - closed: ``pd`` moves at most 0.192 V at slow_cold and 0.210 V at any corner with 100 ns edges; the clamp draws about 22 µA and the supply reads 95.7 µA at tt

Review of the regulated clamp
-----------------------------

The clamp as built went to two reviewers who had no part in it. One read the specification and the changed plan, the other the specification and the netlist, and each showed its cases with simulations of its own on the schematic. Their findings are merged here as Q1 to Q9.

.. list-table::
   :header-rows: 1
   :widths: 5 36 8 26 17 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - Q1
     - The rail detector's preset (1.5 µA into the gate load) put ``gn`` at 0.42 V at the crossing of ff, 1.62 V, 105 °C and resistors high, and the follower sourced 129 nA at ``vref``, so a small excess lifted ``pd``, ``oa`` left its rail and the enable toggled: ``overload_moderate`` read 71% there. With no hysteresis the enable also toggled at a steady overload right at the trip level (155 toggles in 200 µs at 1.108× full scale, slow_hot).
     - serious
     - A preset of 0.6 µA into a gate load of 16 units (about 0.24 V), and 4 mV to 10 mV of hysteresis in the detector, which rests off within the swing.
     - ``overload_moderate`` at the crossing; steady overloads in 2% steps across the trip level.
     - closed: at the crossing ``overload_moderate`` reads 0.008%; steady overloads in 2% steps from 1.06× to 1.16× full scale at slow_hot and from 1.76× to 1.86× at fast_hot left the enable and ``out`` steady, the detector tripping between 1.10× and 1.12× and between 1.80× and 1.82× (scratch deck of six channels held 200 µs, extracted clamp)
   * - Q2
     - A small excess that the clamp does not yet take settles through R1 with R1 times the photodiode's capacitance, about 24 µs at slow_hot, and the bench judged each step 14 µs after its edge: 8.5% at 1.3× full scale (slow_cold), and 13 of 30 mismatch samples over 5% at slow_hot.
     - medium
     - The detector lifts the low level near ``vref`` while ``oa`` is at its rail, and ``overload_moderate`` holds each step 60 µs, more than twice that time constant, before judging it.
     - ``overload_moderate`` at every corner and with mismatch.
     - closed: at most 1.16% over the five corners; over 8 mismatch samples at each of slow_hot and fast_hot, at most 1.18%
   * - Q3
     - The window follows ``vref``, so at 1.62 V the low level sits 70 mV below ``vref``, where the leak row holds ``pd``: 1.95 nA at ff, 105 °C and 1.62 V.
     - medium
     - The low mirror's output device half again as wide as its diode.
     - ``leaf_clamp`` at fast_hot and at the crossings of ff, 105 °C and 1.62 V.
     - open at 1.62 V: the quarter-wider mirror holds the row's corners (0.30 nA at fast_hot), but at ff, 105 °C and 1.62 V the clamp draws 0.64 nA with the resistors high and about 0.5 nA with them low. A mirror half again as wide brought that to 0.40 nA and cost 0.5 µs of recovery at slow_hot, which the recovery rows could not spare
   * - Q4
     - ``fast_vmax`` read 1.9807 V: on a 100 ns overload edge ``oa`` slews at 5 V/µs and the channels of F2's and S2's NMOS halves lift ``range_lo``, which the system drives through 1 kΩ, 2.7 mV above ``vdd``.
     - medium
     - F2's and S2's NMOS halves are 6/0.5 instead of 10/1, with a quarter of the gate area.
     - ``overload_fast`` at fast_cold and fast_hot.
     - closed: ``fast_vmax`` reads 1.979 V (fast_hot); F2's on-resistance rose from 1.53 kΩ to 1.72 kΩ at slow_cold
   * - Q5
     - A range change during a clamped overload leaves ``s2`` floating on R2 and Cf2 while ``oa`` sits at a rail: with 127 µA drawn and a change from 100 kΩ to 1 MΩ, ``s2`` reaches 2.094 V at fast_hot, and with 127 µA pushed it falls to −0.080 V at fast_cold.
     - medium
     - Not fixed. The range must not change while ``oa`` sits at a rail; a gated range change, or a slower range gate drive, is a fix to be reviewed.
     - a range change inside an overload at fast_cold and fast_hot.
     - open: no bench changes range during an overload; the ambient-light cancellation, whose plan changes range at code 127, must close it
   * - Q6
     - The planted fault of the first clamp named devices that the new drawing does not have, and a stuck detector moves the dark offset only from 1.28 mV to −1.58 mV, which the offset row cannot catch.
     - medium
     - Two faults of the new drawing: the low pair's gates swapped, and the lift switch's gate on ``vss``.
     - ``signoff run`` faults.
     - closed: the swapped pair is caught by ``offset`` (−388 mV at tt), the stuck lift by ``fast_recovery_high`` (16.0 µs at slow_hot)
   * - Q7
     - The drawing was still the first clamp, so LVS failed and every extracted clamp figure belonged to the old circuit; a first redraw rang (``moderate_ring`` 87% at tt) because ``gk`` and ``gn`` coupled a few femtofarads onto the window levels.
     - serious
     - The clamp redrawn from its netlist, with the window levels on tracks of their own beside a supply track.
     - ``signoff run signoff/ulutia_clamp.toml``; the overload benches on the extracted clamp.
     - closed: ``signoff run signoff/ulutia_clamp.toml`` ends SIGNOFF PASS, 7301 µm² with 541 fF of extracted wiring, and every overload row is met on the extracted clamp
   * - Q8
     - Only the upper rail has a detector, so after current pushed into ``pd`` the channel waits with ``pd`` 0.12 V to 0.14 V above ``vref``, and recovery from a push to half scale drawn takes 16.2 µs (slow_cold) and 16.8 µs (slow_hot) in the 1 MΩ range.
     - medium
     - Not fixed: a lower-rail detector that lowers the high level while ``oa`` sits at its lower rail.
     - recovery from the pushed cases of ``overload_cases.spice``.
     - open: no row holds this recovery; the ambient-light cancellation, whose trials push current into ``pd``, must close it or bound it in its bit period
   * - Q9
     - The schematic copy with wire estimates was the first clamp, so ``noise_schematic`` simulated the old circuit.
     - minor
     - Estimates of the new clamp's nets regenerated by ``make wires``.
     - ``signoff run signoff/ulutia_schematic.toml``.
     - closed: ``noise_schematic`` reads 28.2 pA at tt on the new clamp's schematic with its estimates
