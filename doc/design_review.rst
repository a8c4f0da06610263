Design review
=============

The findings R1 to R13 were raised against the plan before design, each
with a failing case worked at the worst corner. A second reading of the
plan and the specification added four cases (C1 to C4), and a reading of
the first whole receiver against the specification added R14 to R21. The
sequencer's own bench found R22, and a reading of the sequencer's change
added R23 and R24. A reading of the drawn core, the model and the
sequencer, with the noise at the decision measured on the whole chain,
added R25 to R30. A reading of the offset loop at the limits of its
range, with the supply rippled, added R31 to R35. Each finding below
names its failing case, its severity, the fix taken into the design, and
the run that covers it with its result. Unless a row says otherwise,
results come from the last ``signoff run
signoff/lomfiberfrontend.toml``, with the TIA and the post-amplifier cell
extracted from their layouts and the other blocks as schematics, at the
corner named. ``signoff/pending`` lists every row still open.

1. Findings
-----------

The table below keeps one line a finding.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - R1
     - Light sensed from the offset loop's sink carries every offset over
       the transimpedance, so no threshold separates a dark part from one
       at 2 uA.
     - serious
     - The anode returns through a diode-connected nmos at ``pd_bias``
       and a 1:1 copy drives the detector.
     - Rows ``dark_asleep`` (``offset.light_raw``, 30 dark samples, at
       most 0) and ``detect_weakest``, ``detect_weakest_mismatch``
       (``detect.light_raw`` at 1.5 and 10 uA, at least 1): light_raw 0
       in every dark sample, 1 at every corner and in all 60 samples at tt.
       The extreme corners are covered by R19 and the rows
       ``detect_weakest_extremes`` and ``dark_asleep_extremes``: 1 and 0
       in every sample at ss_cold and ff_hot.
   * - R2
     - At wake the sensed current fell by I0 and the sequencer cycled.
     - serious
     - Sensing at the anode, light_raw blanked after each state change.
     - Row ``link_wakes_once``: exactly one rise of rx_en at every corner
       and light level (section 2).
   * - R3
     - C_int on ``in`` in sleep made the wake-up 4.5 to 6.7 us.
     - serious
     - C_int stays off ``in``. The link bench counts bits from the rise
       of ``light``.
     - ``link`` prints ``t_light_raw_us``, ``t_rx_en_us`` and
       ``t_light_us`` (section 2). A standing current in the detector's
       diode brought light_raw from 10.2 us to 1.6 us at 1.5 uA and
       ss_cold; it still misses the 1 us budget.
   * - R4
     - Entering sleep joined ``in`` to C_int and woke the receiver again
       in the dark.
     - serious
     - No signal node is switched onto C_int, an RC filter of at least
       0.3 us ahead of the comparator, blanking after each state change.
       The first link run still woke once in the dark, because the sleep
       path lifts the cathode and the detector then reports light for
       about 3 us. Sleep entry now blanks for 256 clocks.
     - Row ``link_dark_wakeups``: ``link`` stays 20 us dark after the
       checked period, 0 wake-ups at every corner (section 2).
   * - R5
     - A CML cell at 250 mV swing gives 5 to 7 dB.
     - serious
     - About 0.7 V single-ended swing, L = 0.3 um.
     - Row ``postamp_cell_gain`` (lowest of three loaded cells, at least
       12 dB, every corner): 13.85 dB at ff_hot, 14.53 dB at tt,
       extracted and fed from the bias block.
   * - R6
     - A dead bias core passes the settling row.
     - serious
     - Locked row ``bias_current``.
     - Planted fault ``bias_no_startup`` fails ``bias_current`` (check
       ``faults`` passes). At ff_hot the core also starts from leakage
       without its start-up leg, so the fault is caught at tt and
       ss_cold.
   * - R7
     - A feedback capacitor never brings two Cherry-Hooper stages to 45
       degrees in the low range.
     - serious
     - The low range cuts the first stage's bias, which lowers the loop
       gain to about A times RF_low over RF_high.
     - Locked row ``tia_pm_low``: 63.6 degrees at ff_hot, 68.1 at tt.
   * - R8
     - The RF_low gate was 18 kohm at ss_cold at a 1.0 V common mode.
     - serious
     - Common mode about 0.4 V below vdd, 40/80 um gate at ss_cold.
     - ``tia_ac`` prints ``zt_low_dbohm`` at every corner (49.8 to
       50.9 dBohm on the first schematic); ``eye_low`` is met at every
       corner (1597 mV at ss_cold). The switch is now a pmos alone (R17).
   * - R9
     - A pmos-mirror OTA fails at ss_cold and 1.62 V.
     - serious
     - Loads are res_high_po or driven pmos sources, and the sense
       network shifts the OTA input down.
     - ``dc_loop`` and row ``offset_nominal`` at every corner: phase
       margin at least 77.8 degrees, nominal offset within 1 mV.
   * - R10
     - Ms gm rises with current, so the offset loop's margin falls at the
       top of the range.
     - serious
     - Ms and Mr are degenerated by res_high_po.
     - Locked row ``offset_loop_pm`` at 0, 10 and 150 uA: at least
       77.8 degrees.
   * - R11
     - An assert at 1.2 uA misses 1.5 uA at ff_hot.
     - minor
     - Assert 0.8 uA, release 0.55 uA at typical, following the bias.
     - ``detect_weakest`` at 1.5 uA at ff_hot: asserted.
   * - R12
     - A 200 MHz schematic floor leaves nothing for extraction.
     - minor
     - Schematic target 220 MHz at ss_cold.
     - Locked row ``bw_high``: 360 MHz at ss_cold on the extracted TIA
       (387 MHz on the schematic). The TIA alone in ``signoff run
       signoff/tia.toml`` gives 341 MHz at ss_cold.
   * - R13
     - The noise budget left out the photodiode's 20 ohm.
     - minor
     - Included in the photodiode model.
     - Locked row ``noise_high``: 217 nA at ff_hot, and 236.9 nA there at
       1.62 V (R21).
   * - C1
     - After a long sleep C_int floats to a rail and SETTLE cannot bring
       it back.
     - serious
     - In sleep C_int is held at the dark state (Ms = I0) by a reference
       that follows the bias.
     - Row ``offset_settle`` starts C_int at 0 V and at vdd: settled
       within 5.57 us at every corner, against 10.24 us of SETTLE.
   * - C2
     - SETTLE of 128 clocks is shorter than the offset loop's settling,
       and the low range is never woken.
     - serious
     - Slew-boost pairs in the offset loop; SETTLE is 256 clocks.
     - Row ``offset_settle`` in both ranges, dark to 150 uA then 10 uA:
       at most 5.57 us (ss_cold, low range). ``link`` in the low range
       (section 2).
   * - C3
     - At 1.5 uA and ff_hot the detector recovers after the 64-clock
       blanking ends, and the sequencer cycles.
     - serious
     - light_raw is ignored for the whole of SETTLE and checked at its
       end.
     - ``link`` at 1.5 uA average at ff_hot: 127 bits, one wake
       (section 2).
   * - C4
     - No bench measures the 12 dB of each post-amplifier cell.
     - serious
     - A cell bench.
     - Row ``postamp_cell_gain``: 13.85 dB at ff_hot on the extracted
       cell, fed from the bias block (R16). The cell's own row in
       ``signoff run signoff/postamp_cell.toml`` gives the same.
   * - R14
     - The settle bench took the last crossing of 0.1 V with
       ``cross=last``, which found the rising crossing at the step, so a
       loop stuck at the rail read 0.00085 us.
     - serious
     - Each window is read up to the last sample at or above 0.1 V, and a
       window still above at its end reads its whole length.
     - Planted fault ``offset_low_sources_open`` (the low-range copies
       of Ms and Mr unconnected) fails ``offset_settle`` at 20 us against
       10.24 us (check ``faults`` passes). Clean, the row reads at most
       5.57 us (ss_cold, low range).
   * - R15
     - Claimed that the fixed-width poly resistors are silent in
       ``.noise``.
     - none
     - Checked and wrong under signoff's combined models, whose width
       versions make thermal noise (6.30 nV/rtHz at 2.4 kohm, as the
       generic resistor). No resistor changed.
     - None needed.
   * - R16
     - The post-amplifier cell bench fed an ideal 20 uA at every corner,
       while the bias block gives 13.9 uA at ss_cold and 27.0 uA at
       ff_hot.
     - serious
     - The bench feeds the cells from the bias block, with its other
       outputs loaded as in the receiver.
     - Row ``postamp_cell_gain``: 13.85 dB at ff_hot, and 13.31 dB at
       ff_hot and 1.62 V (row ``postamp_cell_gain_low_supply``), both
       extracted.
   * - R17
     - The nmos halves of the RF_low switch never conduct at the input
       common mode and only add capacitance at ``in``.
     - minor
     - pmos alone, 128/0.15 um (100 ohm at ss_cold, 37 ohm at ff, 85 C,
       1.62 V). The weak low range at that point comes from the loop
       gain at 1.62 V, not the switch (design notes, 6.4).
     - ``tia_ac`` low range: 48.0 dBohm at ff_hot and 1.62 V (schematic,
       ``signoff sim ... tia_ac --corner ff_hot --at vdd=1.62``). No row
       bounds it; ``eye_low`` and ``tia_pm_low`` (63.6 degrees at ff_hot)
       are met.
   * - R18
     - A change of low_range in ACTIVE switches on the low-range copies
       of Ms and Mr and rails the outputs while ``light`` stays high.
     - serious
     - Analog half: the offset loop must settle within SETTLE after a
       range change. Logic half: the sequencer re-enters SETTLE on a
       change, which comes with the sequencer's own bench.
     - Row ``offset_settle_range`` (10 uA, high to low and low to high):
       at most 3.41 us at ss_cold. Row ``seq_bench``: in the cases
       ``range_change_settle`` and ``range_change_active`` light falls
       and rises again 259 clocks after the change. The data case after
       a change in ACTIVE checks the same fall and rise and then receives
       127 of 127 bits (RTL with the receiver's model, Icarus). The model
       carries no transient of the range change, so the railing itself
       is covered by ``offset_settle_range`` alone.
   * - R19
     - The release threshold over mismatch was checked nowhere.
     - minor
     - A run over the mismatch samples with light on and then dark.
     - Row ``detect_released`` (``detect.light_raw_dark``, 30 samples at
       tt, ss_cold and ff_hot): 0 in every sample.
   * - R20
     - The tests wrote ``readme.md``, ``table.md`` and ``config.toml`` into
       the repository root, where they were committed.
     - minor
     - The tests work in ``build/tests``, the strays are removed, and CI
       fails on any file that the run leaves outside ``build/``.
     - ``.ci/run`` on a clean clone: no file left outside ``build/``.
   * - R21
     - At ff, 85 C and 1.62 V the schematic gave 239 nA of noise and
       12.18 dB a post-amplifier cell, and extraction moves both the wrong
       way.
     - serious
     - Both kept as rows at 1.62 V at every corner.
     - Rows ``noise_low_supply``: 236.9 nA at ff_hot and 1.62 V, and
       ``postamp_cell_gain_low_supply``: 13.31 dB there, both with the
       TIA and cells extracted. ``make crossings``
       (``doc/runs/crossings.txt``) met every row at every crossing.

   * - R22
     - A reset while the receiver is awake in the dark drops rx_en, which
       the analog blocks take as a sleep entry, and the detector reports
       light for about 3 us. A reset started past every blank, so the
       sequencer woke once in the dark (found by the sequencer's own
       bench).
     - minor
     - A reset starts 128 clocks before the end of the sleep blank, which
       delays the first wake after power-up by 5.12 us. The link bench's
       light starts at 5.5 us, after that blank.
     - Row ``seq_bench``: the cases ``reset_sleep_blank_dark``,
       ``reset_settle_dark`` and ``reset_active_dark`` at three bias
       scales pass (RTL with the behavioural detector, Icarus). The
       sequencer stops elaboration where the reset's blank is longer
       than the sleep blank, in which the timer would wrap and leave the
       first clocks after a reset unblanked. This changes the reset of
       the architecture's section 4, where a reset started past every
       blank.

   * - R23
     - The data case after a range change in ACTIVE passed with the
       sequencer from before the change, which ignores low_range,
       because it never checked that ``light`` fell (found by a reading
       of the sequencer's change by one reader who had no part in it).
     - minor
     - The case requires one fall and one rise of ``light``, 259 clocks
       after the change, before it samples the data.
     - Row ``seq_bench``: ``data_range_change_active`` passes with the
       present sequencer.
   * - R24
     - In the data cases the check that rx_en is low before the case was
       discarded, because the case started after it (same reading).
     - minor
     - Each data case starts before its preparation.
     - Row ``seq_bench``.
   * - R25
     - The input ranges (1.5 to 10 uA high, 10 to 150 uA low) started below
       what the receiver receives at 1e-12, because the eye and link
       benches are noiseless. With the noise at the decision, 1.5 uA gave
       an error rate of 2e-3 at tt, and the low range needed 14.6 uA.
     - serious
     - Each range is stated from its own sensitivity to its overload. The
       model bench runs a low-range record besides the high range's, and
       prints each range's sensitivity and its error rate at 2.07 uA (high)
       and 10 uA (low). The top of the high range is held by an eye at
       40 uApp.
     - Rows ``sensitivity`` (stretch, -21.6 dBm) and ``sensitivity_low``
       (at most 10 uA), model bench: -22.93 / -23.08 / -21.95 dBm and
       5.74 / 8.07 / 6.85 uA (tt / ss_cold / ff_hot), so the high range
       runs from 1.91 uA and the low range from 8.1 uA at the worst
       corner. Rows ``eye_top_width`` and ``eye_top_height`` at every
       corner.
   * - R26
     - The noise at the decision was set by excess bandwidth: a chain of
       387 / 265 / 460 MHz gave 534 / 344 / 680 nA at the decision and a
       sensitivity of -18.6 / -20.6 / -17.5 dBm.
     - serious
     - The TIA has a low-noise first stage (input pair 320/0.18 um a side
       at 1.4 mA, feedback pair at three times the second stage's
       current), and each post-amplifier cell has a MIM capacitor across
       its outputs, whose pole with the load follows the passive corners.
       The low range's sinks are degenerated.
     - Row ``decision_noise_high`` (at most 260 nA): 180 / 127 / 239 nA,
       chain 172 / 139 / 202 MHz (decision bench). The chain's 150 MHz
       design target at ss_cold and the -22.6 dBm sensitivity target at
       ff_hot stay open in ``signoff/pending`` (design notes, 1.6).
       ``tia_pm_high`` 69.2 / 76.0 / 68.3 degrees, TIA alone 512 / 315 /
       607 MHz. A planted fault that leaves the capacitors out of the
       cell fails ``decision_noise_high`` at every corner.
   * - R27
     - The model's bandwidth row compared the fitted TIA with the AC run
       it was fitted from, and no row held the figures that set the
       sensitivity.
     - minor
     - The model bench runs the decision bench's own deck on the whole
       chain, which no fit reads, and compares the model's chain
       bandwidth and noise at the decision with it.
     - Rows ``model_chain_bw`` and ``model_decision_noise`` (at most
       10 %) at every corner.
   * - R28
     - The sequencer's data cases ran the model at its built-in design
       targets and took the best of 96 phases, so they could not see the
       receiver's error rate.
     - minor
     - The data cases run the model with the parameters fitted at tt,
       from ``bench/seq/receiver_params_tt.txt`` (``make model-params``),
       with the noise off, and README and the datasheet say that they
       check function. The error rate comes from the model bench.
     - Row ``seq_bench``: 0 failures.
   * - R29
     - The reset's blank of 128 clocks rested on the behavioural detector
       at tt alone.
     - minor
     - A transistor run of the whole receiver with the sequencer in
       d_cosim (reset bench): light wakes the receiver, goes off in
       SETTLE, and a reset lands while rx_en is still high.
     - Rows ``reset_dark_awake`` and ``reset_dark_wakeups`` at every
       corner: light_raw stays high 2.3 to 2.9 us after the reset
       against the 5.12 us blank, and no wake-up follows.
   * - R30
     - The locked noise row integrated only to 223.87 MHz, the last point
       of its decade grid, and read 208.6 / 207.2 / 217.0 nA against
       240.4 / 238.7 / 248.8 nA to 250 MHz, and 272.4 nA at ff_hot and
       1.62 V.
     - serious
     - The noise bench adds a linear sweep from the decade grid's last
       point to exactly 250 MHz, integrates the input-referred density
       itself by the trapezoid rule (``inoise_total`` refers each step by
       the gain at its upper end, which overstates the noise where the
       chain rolls off inside the band), and prints the band it covered.
       The TIA's low-noise first stage lowers the density at its source.
     - Rows ``noise_high`` and ``noise_low_supply``: 169.6 / 165.0 /
       180.9 nA and 177.8 / 165.0 / 194.5 nA at 1.62 V, 150 to 195 nA at
       the crossings (``doc/runs/crossings.txt``).

   * - R31
     - The offset loop had a second, railed state: woken at ss_cold into
       150 uA in the low range with C_int started 0.1 V or more above the
       sleep hold, x stayed at vdd, and the link bench received 66 of 127
       bits at 300 uApp. dc_loop's ``.nodeset`` steered past it.
     - serious
     - The railed state was the TIA's low range folding back beyond about
       150 uA of error at ss_cold. An overload rescue comparator on
       ``in`` - ``in_rep`` pulls x down before the fold, C_int returns to
       vdd, and the TIA's low range gets an output drive (an extra
       feedback-pair tail with pbias sources) that keeps it linear to
       +-200 uA. dc_loop's ``.nodeset`` is gone.
     - Rows ``offset_rail_settle`` and ``offset_rail_offset`` (C_int from
       either rail and from the hold, 0, 20 and 150 uA, also at 1.98 V):
       5.49 us at worst (5.78 us at 1.98 V) against 10.24 us, final
       offset within 1.3 mV. Rows ``tia_overload_*`` hold the low range's
       slope and output at +-200 uA. ``link_low`` at 300 uApp: 127 bits
       at every corner. A planted fault that swaps the rescue's inputs
       fails ``offset_rail_settle`` at ss_cold.
   * - R32
     - Supply ripple reached the input at 52 uA/V at 1 MHz and 13 uA/V at
       100 MHz (tt), through Ms's gate on a C_int returned to vss and
       through the input common mode against unequal capacitance at
       ``in`` and ``in_rep``.
     - serious
     - C_int returns to vdd, the Ms follower's body is tied to its
       source, the low-range copies switch on their drains, the sleep
       path's load is copied at ``in_rep``, and the TIA's second stage
       has a supply feedforward on its sinks.
     - Row ``supply_rejection`` (at most 10 uA/V, 100 kHz to 100 MHz):
       4.06 / 14.71 / 13.78 uA/V at tt / ss_cold / ff_hot, worst at
       100 MHz, and within 3.4 uA/V at every corner up to 10 MHz (supply
       bench). The row stays open in ``signoff/pending`` after three
       recorded attempts (design notes, 2.40). The datasheet plots the
       curves.
   * - R33
     - ``light`` rose before the slicer was centred at the top of each
       range, and no bench measured the eye after ``light``.
     - serious
     - The sequencer holds ``fast`` high for the first 38 clocks of a
       SETTLE of 48, and the offset loop's fast transconductor centres
       the slicer from the TIA's outputs in that time. SETTLE enters
       ACTIVE on the first light_raw after it. The link bench measures
       the eye over the first PRBS7 period after ``light``.
     - Rows ``link_light*`` (at most 5 us), ``link_eye_width*`` (at least
       0.9 UI) and ``link_eye_height*`` (at least 100 mV) at 4 and
       40 uApp in the high range and 20 and 300 uApp in the low range,
       every corner: light 2.4 to 3.6 us after the light, eyes of
       0.94 UI or more (section 2). ``offset_loop_pm_fast`` and
       ``offset_loop_pm_fast_low`` hold the fast mode's margin, 79.8
       degrees at worst. Over mismatch the eye after light at 4 uApp at
       tt missed 0.9 UI in two of three samples (acquire bench, design
       notes, 2.38), which no row holds.
   * - R34
     - The offset loop's rows stopped at 10 uA in the high range, which
       reaches 20 uA.
     - minor
     - The range is a parameter of dc_loop and settle of its own, and
       both run at 20 uA in the high range.
     - Rows ``offset_loop_pm_top_high`` (77.7 degrees at worst) and
       ``offset_settle_top_high`` (2.38 us at worst).
   * - R35
     - The model's agreement rows measured the fit's own residual, the
       low range's noise was fitted at 50 uA, and the sensitivity left
       out the shot noise and the output offset.
     - minor
     - The model is also held against runs it was not fitted on: the
       noiseless eye at 0.6 uApp and the low range's noise at the
       decision at 10 uA. The low range's noise is fitted at 7 uA, and
       the sensitivity counts the photodiode's shot noise and 15 mV of
       output offset at its worse sign. The fast mode's gains are
       fitted from the transistor loop.
     - Rows ``model_eye_small`` and ``model_decision_noise_low`` (at
       most 10 %) at every corner; ``sensitivity`` within the stretch
       row's -21.6 dBm.
   * - R36
     - Offset over schematic mismatch railed at ss_cold (-353 mV).
     - minor
     - ``mult=N`` beside every ``m=N``, so parallel devices carry their
       fingers' mismatch.
     - Row ``offset_schematic``: 6.59 / 6.70 / 7.49 mV at tt / ss_cold /
       ff_hot.
   * - R37
     - The datasheet left the noise's output node, the offset's light and
       what ``light`` guarantees open.
     - minor
     - Conditions name outp - outn, dark with rx_en high, and acquisition
       done.
     - Datasheet, sections 2, 4 and 5 (documents only).

2. Link runs
------------

The link bench wakes the whole receiver with the sequencer in d_cosim from
5.5 us of darkness (the reset's blank ends at 5.32 us), receives PRBS7
light for 6 us, and at 2 uA stays dark for 20 us more, while the other
levels end the record at 12 us. The table below gives the rows' runs of
``signoff run`` at commit 6dcaae4, with the TIA and the post-amplifier
cell extracted. Times count from the start of light, and the eye is
measured over the first PRBS7 period after ``light``. ``make link-sweep``
(``doc/runs/link_sweep.txt``) adds 1.5 uA in the high range.

.. list-table::
   :header-rows: 1

   * - Corner
     - Average light
     - light_raw (us)
     - rx_en (us)
     - light (us)
     - rx_en rises
     - Dark wake-ups
     - Bits correct
     - Eye width (UI)
     - Eye height (mV)
   * - tt
     - 2 uA (4 uApp)
     - 1.21
     - 1.59
     - 3.51
     - 1
     - 0
     - 127
     - 0.969
     - 1191
   * - tt
     - 20 uA (40 uApp)
     - 0.28
     - 0.67
     - 2.59
     - 1
     - -
     - 127
     - 0.969
     - 1767
   * - tt
     - 10 uA, low range
     - 0.42
     - 0.79
     - 2.71
     - 1
     - -
     - 127
     - 0.969
     - 1061
   * - tt
     - 150 uA, low range
     - 0.14
     - 0.51
     - 2.43
     - 1
     - -
     - 127
     - 0.969
     - 1765
   * - ss_cold
     - 2 uA (4 uApp)
     - 1.23
     - 1.63
     - 3.55
     - 1
     - 0
     - 127
     - 0.969
     - 1363
   * - ss_cold
     - 20 uA (40 uApp)
     - 0.35
     - 0.75
     - 2.67
     - 1
     - -
     - 127
     - 0.969
     - 1630
   * - ss_cold
     - 10 uA, low range
     - 0.48
     - 0.87
     - 2.79
     - 1
     - -
     - 127
     - 0.953
     - 1268
   * - ss_cold
     - 150 uA, low range
     - 0.22
     - 0.59
     - 2.51
     - 1
     - -
     - 127
     - 0.953
     - 1630
   * - ff_hot
     - 2 uA (4 uApp)
     - 1.10
     - 1.47
     - 3.39
     - 1
     - 0
     - 127
     - 0.938
     - 845
   * - ff_hot
     - 20 uA (40 uApp)
     - 0.25
     - 0.63
     - 2.55
     - 1
     - -
     - 127
     - 0.953
     - 1886
   * - ff_hot
     - 10 uA, low range
     - 0.37
     - 0.75
     - 2.67
     - 1
     - -
     - 127
     - 0.953
     - 734
   * - ff_hot
     - 150 uA, low range
     - 0.11
     - 0.51
     - 2.43
     - 1
     - -
     - 127
     - 0.969
     - 1888
