Design notes
============

Each entry records a design failure met while the blocks were built, its
cause and the fix. Figures come from schematic simulations under ``signoff
sim``, except in section 8, where the TIA is extracted from its layout, and
each section names the benches that made its figures.

1. Post-amplifier
-----------------

Figures come from the postamp_cell bench. From 1.2 on they come from the
receiver's decision bench (``signoff sim signoff/lomfiberfrontend.toml
decision --corner tt,ss_cold,ff_hot``) and its model bench, with the TIA and
the post-amplifier cell extracted unless an entry says schematic.

1.1 Too little gain at ff_hot
   The first cell (pair 4 x 15 um, larger load) swung 1.19 V and gave only
   11.6 dB at ff_hot after the tail and load were cut. The res_high_po loads
   and the tail mirror's drain-voltage error came out higher than estimated,
   and the pair was too narrow for its current. The tail was set to 15 units
   with L = 1.75 um loads and the pair widened to 4 x 20 um, which gives
   12.5 dB at ff_hot and 14.5 dB at tt.

1.2 Chain too wide for 250 Mb/s
   With the cell as first drawn, the chain (TIA and three cells) was
   387 MHz wide at tt, 265 MHz at ss_cold and 460 MHz at ff_hot, and the
   noise at the decision read 534, 344 and 680 nA against 260 nA. The
   input-referred density rises as f^2 above about 50 MHz, and 90 % of the
   output noise power lay above 200 MHz. Each cell now carries two
   cap_mim_m3_1 across its outputs, one each way round, so that its load
   and this capacitance set one pole that follows the passive corners. A
   capacitance across the outputs counts four times in the differential
   half circuit against one to ground of the same area, and each output
   sees one bottom plate.

1.3 Band and noise spread over the corners
   The sides were first swept with the cell simulated as a schematic (the
   receiver's configuration without the cell's layout key). The table
   below gives the chain's bandwidth and the noise at the decision in the
   high range.

   ========  ==================  ==================
   Side      Chain bandwidth     Noise at decision
   (um)      tt / ss / ff (MHz)  tt / ss / ff (nA)
   ========  ==================  ==================
   6         223 / 171 / 271     326 / 216 / 437
   8         160 / 128 / 193     231 / 159 / 314
   9         137 / 111 / 164     193 / 135 / 264
   9.5       126 / 104 / 152     177 / 125 / 242
   10        117 / 97 / 141      162 / 115 / 222
   ========  ==================  ==================

   By the kit's corner parameters the RC product rises by about 23 % at
   ss_cold (res and cap high, with the TIA at its narrowest) and falls by
   about 21 % at ff_hot, so the chain is about 1.5 times wider at ff_hot
   than at ss_cold. ff_hot also has the most noise for a given band (lowest
   transimpedance, highest temperature). The 260 nA row holds there only
   below about 160 MHz, which leaves ss_cold near 110 MHz against the
   150 MHz target, and the 150 MHz at ss_cold needs about 7 um, where
   ff_hot reads about 235 MHz and 380 nA (interpolated from the table).
   No side meets both.

1.4 Side set by the noise at ff_hot and the eye at ss_cold
   The extracted cell was run at four sides. The sensitivity is the model
   bench's (PRBS15, the worse record), at the corners where it was run.

   ========  ==================  ==================  ====================
   Side      Chain bandwidth     Noise at decision   Sensitivity
   (um)      tt / ss / ff (MHz)  tt / ss / ff (nA)   tt / ss / ff (dBm)
   ========  ==================  ==================  ====================
   9.5       119 / 98 / 141      165 / 118 / 224     not run
   9         128 / 106 / 152     180 / 128 / 244     -21.1 / -15.9 / -21.2
   8.75      133 / 109 / 158     188 / 133 / 255     -21.3 / -17.6 / -21.2
   8.5       138 / 113 / 165     197 / 138 / 266     not run / -18.7 / -21.1
   ========  ==================  ==================  ====================

   Extraction took 6 to 7 % off the schematic's band. Without the
   capacitors the model bench read -18.6 / -20.6 / -17.5 dBm. Below about
   115 MHz at ss_cold, intersymbol interference closes the model's eye
   fast: at 0.6 uApp its PRBS7 opening is 44 mV at 9 um, 52 mV at 8.75 um
   and 59 mV at 8.5 um against a level of 150 mV, and PRBS15 loses
   another 20 % of the level to the offset loop's baseline wander at every
   corner. The side was therefore set to 8.75 um, the smallest that holds
   the 260 nA row at ff_hot. The worst sensitivity moved from ff_hot to
   ss_cold and stays at about -17.6 dBm.

1.5 Band-limited chain, final figures
   With 8.75 um the chain is 133 / 109 / 158 MHz (tt / ss_cold / ff_hot)
   against the 150 to 250 MHz target, which is unmet at tt and ss_cold
   for the reason in 1.3. The other figures are given in the table below,
   each from ``signoff sim signoff/lomfiberfrontend.toml BENCH --corner
   tt,ss_cold,ff_hot``.

   ===============================  ========================  =============
   Figure                           tt / ss_cold / ff_hot     Limit
   ===============================  ========================  =============
   decision noise_high_na           188 / 133 / 255 nA        at most 260
   decision noise_low_na            1017 / 997 / 1248 nA      none
   decision bw_low_mhz              140 / 100 / 172 MHz       none
   eye_high width, 4 uApp           0.98 / 0.98 / 0.97 UI     at least 0.7
   eye_high height, 4 uApp          1116 / 1258 / 827 mV      at least 100
   eye_high, ``--at ipp=40u``       0.98 / 0.98 / 0.97 UI,    as above
                                    1764 / 1632 / 1884 mV
   eye_low                          1.00 / 0.98 / 0.98 UI,    0.6 UI,
                                    1731 / 1507 / 1825 mV     100 mV
   postamp_cell gain_db             14.5 / 15.2 / 13.8 dB     at least 12
   postamp_cell gain_db, 1.62 V     14.2 / 15.2 / 13.3 dB     at least 12
   ===============================  ========================  =============

   dc_loop (77.7 degrees at worst against 45), settle (5.53 us against
   10.24), offset with nominal devices (-1.0 mV at worst, ``--samples 0``)
   and power (20.5 mW at ff_hot against 40) still meet their rows, and the
   link bench at tt received 127 bits with one wake and no wake-up in the
   dark. At the crossings (``crossings/lomfiberfrontend.toml``) the band
   follows the passives: 156 MHz with slow transistors at -40 C and low
   RC, 106 MHz with fast transistors at 85 C and high RC. ff at 85 C and
   1.62 V reads 155 MHz and 250 nA.

1.6 Side reset after the quieter input stage
   With the TIA's low-noise first stage (6.9 to 6.11) the 8.75 um side
   left the chain at 126 / 104 / 149 MHz and the noise at the decision at
   125 / 91 / 168 nA, far inside the 260 nA row, while the model's PRBS15
   eye at ss_cold closed without noise. The side was run again on the
   extracted cell with the new TIA, each row of the table below from
   ``signoff sim signoff/lomfiberfrontend.toml model decision --corner
   tt,ss_cold,ff_hot``.

   ====  ===============  ===============  ========================  ===================
   Side  Chain bandwidth  Noise at         Sensitivity, high         Sensitivity, low
   (um)  tt / ss / ff     decision         tt / ss / ff (dBm)        tt / ss / ff (uA)
         (MHz)            tt / ss / ff
                          (nA)
   ====  ===============  ===============  ========================  ===================
   7     160 / 130 / 189  166 / 118 / 221  -23.06 / -22.70 / -22.23  6.77 / 11.93 / 7.56
   6.5   172 / 139 / 202  180 / 127 / 239  -22.93 / -23.08 / -21.95  6.79 / 9.81 / 7.95
   6     184 / 147 / 216  195 / 137 / 258  -22.74 / -23.29 / -21.65  6.93 / 8.66 / 8.42
   ====  ===============  ===============  ========================  ===================

   The low range at ss_cold loses its eye to intersymbol interference
   first, and the high range at ff_hot loses it to noise, so the side is
   6.5 um, the one that meets both sensitivity rows at every corner. A
   model run with the offset loop's gain cut to 0.4 of its fitted value
   gained only 0.25 dB at ff_hot, so the remaining shortfall against the
   -22.6 dBm design target at ff_hot comes from the noise and the
   intersymbol interference of PRBS15's longer runs, not from baseline
   wander.

2. Offset loop
--------------

Entries 2.1 to 2.11 were measured on scratch decks that closed the loop
through a stand-in TIA (a 2 kohm or 300 ohm transimpedance with a 250 MHz
pole), the real post-amplifier and ideal bias currents; they are not
committed. Entries 2.12 to 2.14 come from the offset bench on the whole
receiver. Entries 2.15 onward come from the rail_start, dc_loop, settle,
offset and acquire benches on the whole receiver under ``signoff sim``,
with the TIA and the post-amplifier cell extracted and the other blocks
schematic. The operating-point sweeps of 2.15 and 2.20 and the supply
deck of 2.18 were scratch decks run the same way and are not committed.

2.1 No headroom for the Ms gate
   The Ms gate sits at 0.33 to 0.45 V at ss_cold, while the post-amplifier
   output common mode is only 1.08 V there, so an nmos-pair OTA output could
   not reach it. The integrator node x now sits above the gate, and an nmos
   follower shifts it down.

2.2 Integrator stuck at the rail
   With the OTA tail equal to its load current the pair could never pull x
   down, which left 200 mV of output offset. The tail is twice the load.

2.3 Offset from a degenerated OTA
   Degeneration to lower the OTA's transconductance was tried and dropped.
   At about 1 uS, a 1 % current error gives several millivolts of offset, and
   the unequal drain voltages of the pair added about 8 mV. Cascodes now
   equalise the drains and the tail current is low instead.

2.4 Crossover too high
   With a 1 uA tail the loop crossed over at 290 to 580 kHz. The tail was
   halved and later set to 0.8 of a unit.

2.5 Sense dividers drew current in sleep
   The RC sense dividers drew 9 uA through the post-amplifier loads in
   sleep. Their bottoms are now opened by nmos switches.

2.6 Too little reverse bias in sleep
   The first sleep path of 2 kohm left 0.27 V across the photodiode at
   150 uA at ss_cold. It is now about 1.2 kohm, for 0.41 V.

2.7 Slow settling after a light step
   The class-A integrator slewed at 0.25 uA into 30 pF, so a light step took
   17 to 39 us to settle, against a SETTLE of 10.24 us. Two boost pairs now
   act only when the outputs part by several hundred millivolts, and the
   worst settling is 6.3 us (ff_hot, 10 uA to dark, stand-in TIA).

2.8 Inaccurate hold in sleep
   The first sleep hold left x 94 mV above the dark state at ss_cold, so the
   wake in the dark took 11.9 us. The hold current now follows the bias over
   corners and a half-current copy of the reference rebuilds x.

2.9 Phase margin lost to the sense filter
   With the boost added, the sense filter's pole near 1.3 MHz took 27
   degrees at a 650 kHz crossover (ss_cold, 150 uA, low range), leaving
   58.6 degrees. The OTA tail and load were set to 0.8 of a unit.

2.10 Slow pull-up at ff_hot
   x sat within 0.2 V of vdd at ff_hot, which starved the pull-up pair. A
   wider follower lowers x by about 50 mV.

2.11 Reference filter slowed the wake
   A 2 pF filter on the Mr reference took 4.3 to 5.8 us to recharge at wake.
   It is now about 0.29 pF.

2.12 Residual offset over mismatch
   The first whole receiver gave 17.6 mV (mean and 3 sigma, 30 tt samples)
   against 15 mV. Enlarging one device group at a time by 16 times in area
   showed that the OTA's tail and load mirrors dominated: their current
   ratio had a sigma of 3.8 %, about 4.4 mV at the OTA input. The mirrors
   went from 1.6/4 and 4/4 to 4/16, which gives 6.4 mV.

2.13 pmos load at w = 8 um
   A pmos load pair at w = 8 um gave about 3 % less current than its
   reference at tt, a systematic offset near -3 mV, because its reference
   falls in another model bin. The pair stays at w = 4 um.

2.14 Park switch leakage at ff_hot
   The sleep park switch of the OTA load reference leaked about 10 nA at
   ff_hot at L = 0.15 um, which doubled the systematic offset there. It is
   now L = 0.5 um.

2.15 Second state with the TIA folded back
   Awake at ss_cold in the low range with 150 uA of DC light, the
   rail_start bench held x at vdd for its whole 20 us with outp - outn at
   -793.4 mV when C_int started at vdd, and settled in 3.99 us from the
   sleep hold (1.18 V). Operating points with x forced through 1 ohm
   located the cause. The loop's current into x changed sign between
   x = 1.20 V (2.9 uA down) and 1.25 V (3.4 uA up), because the TIA's
   differential output folds back once its input error passes about
   150 uA. With x held at 1.18 V and the light swept, tia_p - tia_n
   peaked at 33 mV near 120 uA and was -19.5 mV at 180 uA, while
   in - in_rep kept falling (-33 mV at 120 uA, -124 mV at 180 uA,
   -525 mV at 300 uA). The fold lies between 30 and 60 uA in the high
   range at ss_cold, near 240 uA at tt, and beyond 300 uA at ff_hot on
   the side of the ones, and the ones of 300 uApp, centred, reach it at
   ss_cold. With the outputs reversed, the OTA and the up boost both
   drive x further up, so the boost was not the cause on its own. The
   loop now has an overload comparator on in - in_rep, which keeps its
   sign at any error, and its output steers a tail out of x. With x held
   at vdd and the light swept in the low range, it trips at 70 mV
   (ss_cold, 112 uA, with the TIA's output still at +10 mV), 84 mV (tt)
   and 94 mV (ff_hot), just short of the fold.

2.16 Comparator without a decision
   The first comparator loaded both halves of its pair with pmos sources
   of one sixth and five sixths of its tail. Their sum equals the tail, so
   with the TIA folded the in_rep half went into triode and the in half
   kept one sixth: ka sat at 0.54 V between its levels and x stayed at
   vdd (ss_cold, 150 uA). The in_rep half now drains to vdd, and the
   steering pair compares ka with a resistor reference about 0.3 V below
   vdd. With a rescue of 10 uA against the up boost's 5 uA, the start
   from vdd at ss_cold and 150 uA settled in 7.4 us, and with 15 uA in
   5.7 us.

2.17 Slow recovery from the rails
   After the follower was widened (2.21), the start from 0 V in the dark
   at ss_cold took 12.6 us (13.5 us at 1.98 V), and the start from vdd at
   20 uA in the high range 9.4 us, both slewed by boost tails of 10 units.
   Tails of 20 units, with the rescue raised to 22 uA so that it still
   outruns the up boost, bring these to 5.8, 6.2 and 4.4 us. Every start
   from either rail or from the hold now settles at every corner and at
   1.98 V, with the final offset within 1.5 mV (2.27). Starts at
   0.7 to 0.9 of vdd at ss_cold and 150 uA, around the old boundary,
   settle in 1.4 to 2.6 us, rising with the start, so no boundary is left
   between the rails and the hold lies inside the one basin. The crossing
   ff, 85 C and 1.62 V settles within 2.6 us from every start at 0, 20
   and 150 uA with the final offset within 2.3 mV.

2.18 C_int referred to vdd
   Ms's gate followed x on a C_int to vss while its source followed vdd.
   A scratch deck that drove vdd and then the photocurrent with AC, at
   2 uA in the high range, gave the input-referred supply sensitivity in
   the table below (uA/V).

   .. list-table::
      :header-rows: 1

      * - C_int's lower plate
        - 100 kHz
        - 1 MHz
        - 10 MHz
      * - vss, tt
        - 54.8
        - 52.0
        - 44.5
      * - vdd, tt
        - 7.7
        - 5.4
        - 8.4
      * - vdd, ss_cold
        - 8.1
        - 6.9
        - 20.1
      * - vdd, ff_hot
        - 8.2
        - 5.4
        - 8.7

   The 20 fF wire load of gs moved to vdd as well, which takes the
   10 MHz figure at tt to 6.6 uA/V and leaves the others unchanged, so gs
   must be routed over a vdd shield when the loop is drawn. Above 10 MHz
   the second path of the input common mode remains, which the loop does
   not set.

2.19 Fast transconductor with too little gain
   The first fast transconductor (a 60 uA tail on an nmos pair of
   60/1 um) crossed over at 150 to 210 kHz at tt, measured at its own
   sense with the slow path closed, which is no faster than the slow
   loop. Its tail is now 32 units of 5 uA on a pair of 150/1 um, and it
   crosses over at 300 kHz (ss_cold, dark) to 1.28 MHz (ff_hot, 150 uA)
   with 76 degrees of margin or more (2.27). Its RC filter is about
   30 kohm against 0.2 pF and the pair's gate, a pole near 5 MHz.

2.20 Fast transconductor accuracy
   In fast mode the transconductor sets x alone, because the slow OTA
   saturates at a fraction of a microampere. Every percent of mismatch
   between its pmos source and half its tail therefore leaves about
   0.4 mV at the TIA output, which is 10 % of the eye at 4 uApp. A
   scratch copy of dc_loop that printed the operating point with fast
   high (0 and 20 uA, high range) found these errors in turn:

   - the pair's output conductance with x from 0.8 to 1.75 V: an output
     offset from -85 to +323 mV over levels and corners, fixed by nmos
     cascodes whose gate comes from a replica of the tail node;
   - the first cascode bias returned a unit through the tail node:
     +1.3 to +1.8 mV at the TIA at tt;
   - a pmos source of 20 um fingers mirrored from a diode of 10 um:
     2.4 % low, now the same finger;
   - the pmos source's drain following x: 2 to 4 %, now cascoded with a
     low-voltage cascode bias;
   - the tail at 0.55 V against its diode at 0.70 V at ss_cold, with
     L = 1: 2.1 % low, now both cascoded at about 0.2 V.

   The error left at the TIA output is -0.61 and -0.30 mV at tt, -0.50
   and -0.24 mV at ss_cold, and -1.21 and -0.48 mV at ff_hot (0 and
   20 uA), the last with the pull-up's cascode near its edge in the dark.

2.21 Pull-up headroom at ff_hot
   In the dark at ff_hot x sat at 1.73 V, 0.25 V below vdd, which leaves
   too little for a cascoded pmos source and its switch; the first pull-up
   there left -4 mV at the TIA. The gate follower went from 6 to 24 um,
   which lowers x by 50 to 65 mV (the hold at 1.41 V at tt, 1.13 V at
   ss_cold and 1.67 V at ff_hot), and the follower replica of the sleep
   hold went from 4.5 to 18 um with it.

2.22 Fast bias with no current
   The pmos cascode bias first came from the nmos diode fb, which is fed
   by the cascoded pmos master, so the bias had a second state with no
   current anywhere. Woken into 40 uApp at tt it stayed there (fp at 0 V,
   fb at 0.03 V) and x moved only 30 mV in the fast time. The pmos
   cascode bias now comes from ib.

2.23 Push at wake
   The bias's gates take time to charge after rx_en rises. With mirrors
   of L = 2 on fb (8 pF fed by 5 uA) the pmos source came up before the
   tail and pushed x up by 0.3 V (tt, 40 uApp), so the nmos mirrors are
   L = 1 and fb is fed 10 uA. The pmos source still leads the tail by
   about 0.1 us, which pushes x up by about 0.11 V in the first 0.2 us
   (tt, 4 uApp), and the fast loop takes that back within about 0.3 us.

2.24 Pull-up switch leakage at ff_hot
   With fast low the pmos source stays biased behind its switch. At
   L = 0.15 um the switch leaked enough at ff_hot to leave +13 to +30 mV
   of final offset in the slow mode (rail_start, every start). At
   L = 0.5 um it leaves under 1.5 mV, and the switch has twice the width
   to keep its drop, and with it the pull-up's cascode, in saturation.

2.25 Fold in fast mode
   Woken into 300 uApp at ss_cold, the ones reach the fold of 2.15, where
   the fast transconductor pushes x up with up to its whole pmos source.
   The rescue's tail grows by 120 uA while fen is high, so that it
   outruns that source.

2.26 Acquisition and hand-over
   The acquire bench wakes the receiver 1.5 us after the light starts,
   with fast high for fast_us, and places the slicer in the eye from the
   mean TIA output over the ones and over the zeros of one PRBS7 period.
   Because the edges count in both means, the figure overstates the
   error at 4 and 20 uApp, where the eye is small against its edges. The
   hand-over step is x 20 ns after fast falls against x 5 ns before, so
   it includes the loop's own motion in that time.

2.27 Final figures of the loop
   The fast mode's phase margin and crossover, at its own sense with the
   slow path closed (dc_loop, fast = 1), are given in the table below.

   .. list-table::
      :header-rows: 1

      * - Light, range
        - tt
        - ss_cold
        - ff_hot
      * - 0 uA, high (deg, kHz)
        - 93.5, 438
        - 92.8, 297
        - 98.3, 583
      * - 20 uA, high (deg, kHz)
        - 88.2, 703
        - 102.4, 360
        - 85.0, 871
      * - 150 uA, low (deg, kHz)
        - 81.9, 977
        - 96.1, 364
        - 76.8, 1276

   The slow loop's margin at 20 uA in the high range is 79.1 to 80.8
   degrees, and the worst of the other dc_loop rows is 68.6 degrees (ss,
   -40 C, 1.98 V, 150 uA). Woken from either rail or from the sleep hold,
   the loop settles within 5.8 us at the corners and 6.2 us at 1.98 V
   (ss_cold, dark, from 0 V), with the final offset within 1.5 mV. The
   offset over 30 samples is -6.8 to 6.9 mV at tt, -7.1 to 6.7 mV at
   ss_cold and -8.4 to 5.5 mV at ff_hot (mean and 3 sigma), the settle
   rows reach 2.6 us, and the active power is 18.0 mW and the sleep
   current 13.7 uA at tt.

   The slicer's place in the eye at the hand-over and 2.1 us later, with
   fast high for 1.5 us (acquire), is given in the table below, as
   fractions of the eye in the measure of 2.26.

   .. list-table::
      :header-rows: 1

      * - Light (range)
        - tt
        - ss_cold
        - ff_hot
      * - 4 uApp (high)
        - 0.14, 0.07
        - 0.06, 0.13
        - 0.18, 0.05
      * - 40 uApp (high)
        - 0.01, 0.05
        - -0.05, 0.01
        - 0.02, 0.06
      * - 20 uApp (low)
        - 0.17, 0.04
        - 0.24, 0.17
        - 0.25, 0.03
      * - 300 uApp (low)
        - 0.01, 0.05
        - 0.88, 0.40
        - 0.02, 0.07

   At the top of each range the fast mode centres the slicer within 5 %
   of the eye in 1.5 us, except at 300 uApp at ss_cold, where the TIA
   folds back at the ones (2.15) and no loop that senses the TIA or the
   post-amplifier can centre it (output duty cycle 0.46). With fast high
   for only 1.0 us, ss_cold is still far off (-0.34 at 40 uApp, -0.73 at
   4 uApp), while tt and ff_hot are within 0.12 at the top levels. At
   4 and 20 uApp the fast mode leaves 0.06 to 0.25, set by its own DC
   error (2.20) against a small eye, and the slow loop then moves the
   slicer to its own place in the eye within about 2 us. At ss_cold that
   place is itself 0.13 to 0.17 from centre, where the output's duty
   cycle settles at 0.47 to 0.48 rather than at PRBS7's 0.504. The
   design target of 5 % within 1 us is therefore met only at the top of
   each range at tt and ff_hot, and in 1.5 us at ss_cold too, apart from
   300 uApp.

   At the hand-over x moves by -2.3 to +1.0 mV within 25 ns (fast for
   1.5 us), 0.35 mV or less at the TIA output, which is below the slow
   loop's own residual at every level. At 300 uApp at ss_cold with fast
   high for only 1.0 us, x fell 28 mV as the rescue's fast tail was cut
   with the TIA still folded.

2.28 Follower body on its source
   With its body on vss, the gate follower xmf let ``gs`` follow x at
   only 0.83, so Ms's current moved with vdd (6.15). The follower and its
   replica in the sleep hold (xmfh) now sit in an isolated pwell over deep
   nwell with the body on the source. The pwell's junction to the deep
   nwell (168 and 132 um2, about 60 and 50 fF) is carried as cjf and cjh
   from ``gs`` and ``hg`` to vdd. On the supply share deck of 5.14, ``gs``
   follows vdd at 0.994 at 1 MHz and 0.993 at 100 MHz at tt, and Mr's gate
   ``gref`` at 0.992 at both.

2.29 Range switches on the copies' drains
   The low-range copies Msl and Mrl were switched on their sources. In
   the high range their sources floated and coupled vdd into ``in`` and
   ``in_rep`` unequally, 13 uA/V at 100 MHz at tt. The range switches
   (xmdsl, xmdrl) now sit between the copies' drains and ``in`` or
   ``in_rep``, and the copies' source switches follow rx_en alone. The two
   switches now draw currents into ``in`` and ``in_rep`` that differ by
   less than 0.004 uA per volt of ripple at 100 MHz at every corner.

2.30 Sleep path load at in_rep
   The sleep path (xmsp, xrsp) loads ``in`` alone. The first load copy at
   ``in_rep`` was a pmos held off by its gate on vdd. The supply bench
   holds rx_en quiet, as the chip's logic drives it, so the copy's gate
   overlap coupled vdd into ``in_rep`` while the sleep path's went to
   rx_en. The two paths then drew currents that differed by 0.91, 0.85
   and 1.26 uA per volt of ripple at 100 MHz (tt, ss_cold, ff_hot). The
   copy is now a pmos of half the sleep path's width with source and drain
   joined and its gate on rx_en, so that its junction area, perimeter and
   gate overlap match the sleep path's drain whether rx_en follows vdd or
   not. It never conducts, also in sleep, where a conducting copy would
   feed ``in_rep`` from vdd. The difference fell to 0.04 uA/V at tt and
   ss_cold.

2.31 Sleep path leakage at ff_hot
   At L = 0.15 um the sleep pmos leaked enough awake at ff_hot for its
   current to follow the ripple between vdd and rx_en, 0.40 uA/V at 1 MHz.
   It is now 10/0.35 um, which removes that path (below 0.001 uA/V) and
   halves its drain junction at ``in``. Its resistor went from 5.2 to
   2.6 um to keep the drop. A scratch operating point asleep with 150 uA
   in the low range gave 0.55 V across the photodiode at ss_cold against
   0.58 V before (0.84 and 1.09 V at tt and ff_hot, within 0.01 V of
   before).

2.32 Common-mode current into in and in_rep
   Capacitance from vdd to ``in`` and ``in_rep`` draws about equal
   currents into both. The TIA turns a common-mode input current into
   output at 0.040, 0.107 and 0.109 of a photocurrent at 100 MHz (tt,
   ss_cold, ff_hot), from the unequal capacitance at its two inputs
   (6.15). The loop draws 21 to 24 uA/V into each node at 100 MHz: 15 to
   19 through the drain junctions and overlaps of Ms, Mr and the range
   switches, about 3 through the sleep path and its copy, and 2 through
   the range switches' gates. At ss_cold and ff_hot this gives most of
   the loop's share.

   Range switches of half the width (m = 2) lowered the sources' part to 10
   to 12.5 uA/V and the supply bench's figure by 0.6 to 0.7 uA/V at ss_cold
   and ff_hot. At ss_cold with 150 uA in the low range, however, the copies
   already run in triode with 35 to 57 mV across them, and with the
   narrower switches the loop woke from C_int at 0 V in 10.43 us
   (rail_start, against 10.24 us) and the fast mode lost its crossover
   (dc_loop, fast, 150 uA). The switches stay at m = 4.

2.33 Supply share of the loop, final figures
   The table below splits the input-referred supply sensitivity between
   the offset loop and the rest of the receiver (share deck of 5.14, TIA
   and post-amplifier extracted, the rest schematic), in uA/V. The whole
   receiver adds the two as phasors.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Loop, 1 MHz
        - Loop, 100 MHz
        - Rest, 100 MHz
        - Whole, 100 MHz
      * - tt
        - 0.16
        - 0.94
        - 3.50
        - 4.20
      * - ss_cold
        - 0.35
        - 2.76
        - 10.8
        - 13.5
      * - ff_hot
        - 0.10
        - 1.98
        - 11.1
        - 12.9

   At 100 MHz the loop's share is in phase with the TIA's at ss_cold and
   ff_hot, because both come mostly from a common mode at the TIA's
   inputs. Of the loop's share, the sources' group gives 0.89, 2.43 and
   1.23 uA/V (tt, ss_cold, ff_hot). It comes from the common-mode current
   of 2.32 and from Ms's output conductance, since Ms carries the
   photocurrent on top of Mr's current and its drain-source voltage
   follows vdd (0.27, 0.50 and 0.19 uA/V of differential current at
   1 MHz). A cascode on Ms and Mr would remove the second part, but the
   copies have no headroom for it at ss_cold (2.32). The rescue comparator
   adds 0.13 to 0.18 uA/V, because xmk2's drain is on vdd and xmk1's on
   ``ka``.

   The supply bench (``signoff sim signoff/lomfiberfrontend.toml supply
   --corner tt,ss_cold,ff_hot``) gives 4.30, 13.68 and 13.13 uA/V, worst
   at 100 MHz at every corner, against 4.69, 13.28 and 14.63 with the
   changes of 2.28 and 2.29 alone. ss_cold rose because the copy of 2.30
   had partly cancelled the sources' share there. The TIA's own share of
   10.8 and 11.1 uA/V at 100 MHz at ss_cold and ff_hot is above the
   row's 10 uA/V by itself, so the row stays unmet at those corners
   whatever the loop does.

2.34 Loop rows after the supply changes
   The rows that touch the loop were run on the design of 2.28 to 2.31
   (TIA and post-amplifier extracted, the rest schematic, tt, ss_cold and
   ff_hot unless given). The table below gives the worst figure of each.

   =================================  ==================================

   Row (bench)                        Worst
   =================================  =========================================
   offset_rail_settle (rail_start)    5.59 us, ss_cold, 20 uA, from vdd
   offset_rail_offset                 -1.04 mV, ff_hot, dark, from 0 V
   the same two at 1.98 V             5.77 us, -1.04 mV
   offset_loop_pm (dc_loop)           73.8 deg, tt, 150 uA
   the same at 1.98 V                 66.4 deg, ss_cold, 150 uA
   offset_loop_pm_top_high            76.0 deg, tt
   offset_loop_pm_fast                76.6 deg, ff_hot, 20 uA
   offset_loop_pm_fast_low            71.4 deg, ff_hot, 150 uA
   offset_settle (settle)             3.45 us, ss_cold, high, from vdd
   offset_settle_range                2.64 us, ss_cold, low
   offset (offset)                    -6.74 mV, ff_hot, 3 sigma of 30
   offset_nominal                     -1.00 mV, ff_hot
   dark_asleep                        no light in 90 runs
   power_active (power, tt)           18.04 mW
   sleep_current (power, tt)          14.05 uA
   detect rows (detect)               every run met
   detect_burst_release               1.24 us, ss_cold
   detect_burst_release_mismatch      1.42 us, ss_cold
   detect_burst_assert                0.44 us, ss_cold
   reset_dark_awake (reset_dark)      awake at the reset, every corner
   reset_dark_wakeups                 no wake-up in the dark
   eye_high_width (eye_high, tt)      0.984 UI
   eye_high_height                    1193 mV
   =================================  =========================================

   The offset over 30 samples is -5.07 to 5.62 mV at tt, -5.48 to 5.26 mV
   at ss_cold and -6.74 to 4.80 mV at ff_hot (mean and 3 sigma). With the
   changes of 2.28 and 2.29 alone, the rail_start, dc_loop and settle rows
   gave the same worst figures within 0.03 us and 0.6 degrees. The sleep
   current at tt is the same as with 2.28 and 2.29 alone, and at ff_hot it
   is 20.03 uA, where no row applies. After the reset of the reset bench
   light_raw stayed high for 2.64 and 3.09 us at tt and ss_cold, and had
   already fallen at ff_hot.
=======
2.35 Slicer off centre after the fast mode
   The acquire bench at ss_cold with 4 uApp in the high range put the
   slicer 0.16 of the eye off centre at the hand-over and 0.19 over the
   first PRBS7 period after light, and the eye after light was 0.81 UI
   (0.89 UI at tt). Scratch runs of the same bench wrote out the TIA's
   differential output, x and the outputs of the first two post-amplifier
   cells. The fast mode had settled about 1.2 us after the wake, and over
   the rest of it the TIA's output averaged -1.35 mV at ss_cold and
   -1.10 mV at tt against swings of 8.2 and 7.9 mV. At 20 uApp in the low
   range at ss_cold it averaged -1.34 mV against 5.0 mV, with the slicer
   0.25 off centre and an eye of 0.73 UI. The output's duty cycle was
   0.47 against PRBS7's 0.504. At the TIA and at each cell, the threshold
   that gives a duty cycle of 0.504 lay within 0.1 mV of that node's
   mean, referred to the TIA through the gain before it, so the
   post-amplifier
   added no offset of its own and the whole error was the fast
   transconductor's. In the 2.1 us after the hand-over the slow loop took
   the mean only to -1.24 mV at ss_cold and -0.39 mV at tt. These errors
   are larger than the operating points of 2.20 gave (-0.50 and
   -0.24 mV at ss_cold), and 2.37 shows that the error depends on x.

2.36 Fast tail trimmed against the pmos source
   The error falls as the temperature rises (-1.35, -1.10 and -0.84 mV at
   the TIA at ss_cold, tt and ff_hot, 4 uApp), while a change of the ratio
   between the tail and the pmos source moves the mean in proportion to
   the pair's n kT/q. One unit less of tail (31 units) moved the mean by
   +1.69, +2.38 and +2.97 mV, so no single ratio centres every corner:
   31 units centred ss_cold but left ff_hot 0.31 of the eye off at the
   hand-over, with an eye after light of 0.86 UI. The tail is now
   31 fingers and one of 1.4 um, about 31.35 units, which weights the
   trim towards ss_cold, where the slow loop corrects least after the
   hand-over. The acquire bench gave the figures in the table below
   (4 uApp, high range), as the slicer's place at the hand-over, over the
   period after light and at the end of the run, and the eye after light.

   ==============  ===========================  ==========
   Tail, corner    Slicer's place               Eye (UI)
   ==============  ===========================  ==========
   32, tt          0.14, 0.11, 0.05             0.89
   32, ss_cold     0.16, 0.19, 0.15             0.81
   32, ff_hot      0.12, 0.09, 0.03             0.92
   31, tt          -0.16, -0.10, -0.04          0.89
   31, ss_cold     -0.04, -0.03, 0.00           0.95
   31, ff_hot      -0.31, -0.15, -0.04          0.86
   31.35, tt       -0.06, -0.04, -0.01          0.97
   31.35, ss_cold  0.01, 0.03, 0.04             0.95
   31.35, ff_hot   -0.17, -0.08, -0.02          0.92
   ==============  ===========================  ==========

   At 20 uApp in the low range at ss_cold the trimmed tail gives -0.01,
   0.05 and 0.05 and an eye of 0.92 UI, against 0.25, 0.27 and 0.14 and
   0.73 UI with 32 units.

   The link bench, the whole receiver woken from sleep by its sequencer
   (TIA and post-amplifier cell extracted, the rest schematic), gave the eye over the first PRBS7 period after light and the time from
   the light's start to light in the table below (UI, mV and us).

   ==================  ==================  ==================  ==================
   Light (range)       tt                  ss_cold             ff_hot
   ==================  ==================  ==================  ==================
   4 uApp (high)       0.953, 1187, 3.51   0.969, 1364, 3.55   0.922, 842, 3.39
   20 uApp (low)       0.938, 966, 2.71    0.938, 1074, 2.79   0.922, 668, 2.67
   40 uApp (high)      0.969, 1767, 2.59   0.969, 1631, 2.67   0.969, 1886, 2.55
   ==================  ==================  ==================  ==================

   Every run received the 127 bits of the period. At 300 uApp in the low
   range at ss_cold the eye stays shut (0 UI, 125 bits, an inner opening
   of 315 mV that misses the slicer), where the TIA folds back (2.15),
   and light rose 2.51 us after the light. The burst bench at ss_cold
   received every bit of its three bursts, with light 2.67, 2.83 and
   2.51 us after each burst's start. The trim is a fixed
   ratio, so it does not follow the pair's random offset, which the
   offset rows do not cover because the fast path is off there, and the
   eye after light over mismatch was not run.

2.37 Fast mode without gain at ss_cold
   With the trimmed tail, dc_loop in fast mode at ss_cold found no unity
   crossing at 20 uA in the high range and at 150 uA in the low range,
   where the 32-unit tail gave 110.0 degrees at 422 kHz and 127.0 degrees
   at 205 kHz. The other fast-mode points keep their margin, as the
   table below gives (degrees and kHz).

   ====================  ==========  ==========  ==========
   Light (range)         tt          ss_cold     ff_hot
   ====================  ==========  ==========  ==========
   0 uA (high)           100.0, 457  103.4, 303  90.8, 616
   20 uA (high)          92.0, 852   none        83.2, 1000
   150 uA (low)          86.6, 1147  none        77.8, 1445
   ====================  ==========  ==========  ==========

   Scratch copies of the bench that printed the operating point found x
   at 0.71 V (20 uA, high range) and 0.745 V (150 uA, low range), below
   the 0.8 V that the fast transconductor's cascodes were sized for
   (2.20). The cascode on the x side then has 40 to 60 mV across it and
   the pair's own drain sits at 0.67 to 0.69 V, so the path has almost no
   gain at x.

   The fast transconductor's error depends on x rather than on data. An
   acquire run in the dark at ss_cold with the trimmed tail left the TIA's
   output at -0.16 mV with x at 1.03 V, as with data (2.36), while at
   150 uA in the low range the 32-unit tail had settled with the TIA
   within 0.05 mV of zero and x at 0.73 V. There the trim moves the fast
   null 1.3 mV away from the slow one, the slow OTA saturates and the
   outputs part by about 250 mV, and the slow path no longer carries the
   measured loop through a crossing. The cascode bias resistor at half
   its length lowered the pair's drains by only 25 mV (150 uA), and at a
   quarter of its length it did not bring the crossing back at 20 uA. The
   rows stood open until x at ss_cold left the fast path its headroom
   (2.39).

2.38 Eye after light over mismatch
   The acquire bench at tt with 4 uApp in the high range and three
   mismatch samples (``--samples 3``) gave an eye after light of 0.875,
   0.969 and 0.875 UI, with the output's duty cycle over that period at
   0.473, 0.504 and 0.536. The slicer's place that the bench prints
   assumes the slicer at the TIA's 0 V, which the post-amplifier's own
   mismatch moves, so only the eye and the duty cycle count here. The fast
   mode centres the TIA's output on the fast transconductor's random
   offset, and leaves the post-amplifier's offset to the slow loop, which
   moves little before light (2.35). Two samples of three therefore miss
   0.9 UI, and the fixed trim of 2.36 cannot help. Sensing after the first
   post-amplifier cell would divide the fast transconductor's share by
   that cell's gain of about 6 and take in the cell's own offset. It was
   not built. The offset rows, with fast low, stay met. Over 30 samples
   the sigma is 1.78, 1.79 and 1.92 mV (tt, ss_cold, ff_hot), the mean
   and 3 sigma reach -6.74 and 5.62 mV at worst, and the nominal offset
   is 0.17, -0.28 and -1.00 mV.

2.39 Follower lifted for the fast path
   The follower's body tie (2.28) took away its body effect, which had
   held x about 0.15 V higher at ss_cold. The follower now runs at three
   times the current (its sink from 2 to 6 units) in a third of the width
   (8 um), and the hold's replica is narrowed to 2 um so that it keeps the
   follower's current density. In fast mode at ss_cold the loop then
   crosses unity again, with 106.8 degrees at 458 kHz at 20 uA in the
   high range and 115.3 degrees at 281 kHz at 150 uA in the low range
   (dc_loop). The worst fast-mode margins are 88.5 and 81.7 degrees, both
   at ff_hot. The acquire bench at 4 uApp gave an eye after light of
   0.969 / 0.969 / 0.922 UI (tt / ss_cold / ff_hot), and 0.922 UI at
   20 uApp in the low range at ss_cold. The loop's other rows stayed met
   at the three corners (TIA and post-amplifier extracted, the rest
   schematic):

   ==============================  ===========================================
   Bench                           Worst figure
   ==============================  ===========================================
   dc_loop, slow mode              68.6 degrees (ss_cold, 150 uA, 1.98 V)
   rail_start                      5.49 us, 5.78 us at 1.98 V, offset -1.24 mV
   settle                          2.86 us (ss_cold, low range, from vdd)
   offset, 30 samples              -6.92 mV (ff_hot, mean and 3 sigma)
   offset, dark asleep             0 of 90 samples report light
   supply                          3.78 / 13.71 / 13.0 uA/V, at 100 MHz
   power, tt                       18.04 mW active, 14.06 uA asleep
   ==============================  ===========================================

   The junction estimates of the follower and its replica to vdd were
   scaled to the new widths (35 and 15 fF).

2.40 Supply row with every change in
   With the loop's supply paths (2.28 to 2.33), the lifted follower
   (2.39) and the TIA's low-range output drive (6.18) together, the
   supply bench (TIA and post-amplifier extracted, the rest schematic)
   gives 4.06 / 14.71 / 13.78 uA/V at tt / ss_cold / ff_hot, each worst at
   100 MHz, against the row's 10 uA/V. At 1 and 10 MHz every corner is
   within 3.4 uA/V. Three changes were tried on the path that sets the
   extreme corners: the second stage's supply feedforward (6.16), the
   loop's own paths (2.28 to 2.33), and a filtered RF_low switch (6.19),
   which left ff_hot at 15.3 uA/V on the schematic. What remains is the
   input common mode acting on the capacitance that differs between
   ``in`` (photodiode and pad) and ``in_rep`` (the replica MIM, which
   follows the capacitor corner), and no single replica size serves
   ss_cold and ff_hot (6.15). The row stays open.

2.41 Fast mode at the fast-against-high-passives crossing
   ``make crossings`` (TIA and post-amplifier extracted, the rest
   schematic) found no unity crossing of the fast mode at 20 uA in the
   high range with ff transistors, high resistance and capacitance,
   85 C and 1.62 V, while every other crossing met its rows (80.5
   degrees at worst in the low range). A scratch copy of dc_loop that
   printed the operating point found x at 0.89 V, the TIA's outputs held
   1.4 mV apart by the fast transconductor, and the post-amplifier's
   outputs 189 mV apart, so the slow OTA is saturated against the fast
   path's null there. In the dark at the same crossing the margin was
   139 degrees at 267 kHz. The trim of 2.36 moves the fast null with
   temperature and passives, and the fix is the one 2.38 points to, a
   fast sense whose own error counts less. The crossing is not a corner
   of the sign-off, and the miss stays recorded in the crossings run.

2.42 Residual offset over schematic mismatch
   Every mismatch run of the receiver had the TIA and the post-amplifier
   cell extracted. Run with every block from its schematic (bench
   ``offset_schematic``, 30 samples), the offset was -352.55 mV at
   ss_cold (mean less 3 sigma; one sample railed at -597 mV with the
   follower's gate at vdd and Ms off), -12.19 mV at tt and -7.70 mV at
   ff_hot, against 15 mV. The schematics wrote parallel devices as
   ``m=N`` alone: the post-amplifier cell's input pair and tail, 27
   device lines of the offset loop and 8 of the bias. The kit's
   mismatch scales as 1/sqrt(l w mult), and ``m`` multiplies only the
   current, so each group had the mismatch of one finger, sqrt(N) times
   that of its N fingers. In the dark Ms can only fall to zero, so the
   loop corrects an error of that sign only up to Mr's I0, and the
   post-amplifier's inflated offset went past it. The extractions
   already carried the area (the TIA's folded instances write ``mult``,
   and the cell's has one instance a finger). Every such line now has
   ``mult=N`` beside ``m=N``, with no other change: 6.59, 6.70 and
   7.49 mV at tt, ss_cold and ff_hot (``signoff sim`` of
   offset_schematic, 30 samples). The kit reads ``mult`` only in its
   mismatch terms, which nominal runs switch off: the supply sensitivity
   stays 14.71 uA/V at ss_cold and the nominal offset -1.19 mV at ff_hot,
   while transient figures of the next sign-off moved by up to 0.6 %
   (settle after a 20 uA step, 2.37 to 2.38 us). The offset rows on the
   extracted core went to 6.67 mV at tt and -6.64 and -7.45 mV at
   ss_cold and ff_hot, and the detector rows over mismatch held.

3. Light detector and bias
--------------------------

Figures come from the detect bench, and for 3.5 and 3.8 from the link
bench on the whole receiver.

3.1 No assert at ss_cold
   The comparator's first stage swung about 0.65 V, too little to turn on
   the pmos second stage. The comparator inputs were lowered to about 0.8 V
   and the output side got a larger load than the input side.

3.2 Light reported in the dark at tt
   With large symmetric loads the dark-side input device went into triode
   and could not take the whole tail current. The loads are now asymmetric.

3.3 Low thresholds
   The comparator's systematic offset set the thresholds at 0.73 and
   0.46 uA. The reference resistors were trimmed to give 0.80 and 0.55 uA.

3.4 Dark current of the photodiode model at 85 C
   The model's dark diode kept the default temperature scaling and drew
   1.77 uA at 85 C, above the detector's threshold. The model now doubles
   its dark current about every 10 C (56 nA at 85 C).

3.5 Slow wake at weak light
   In the dark the detector's diode carried only the photodiode's dark
   current, so a 1.5 uA step first had to charge the 33 pF on pd_bias from
   far below the diode's operating point. light_raw came 10.2 us after the
   light at ss_cold, and at 1.5 uA the link bench received no bit. A
   standing current of about 0.75 ib now holds the diode near its
   operating point, and a matched copy is returned at the sense resistor,
   so the thresholds still see the photocurrent alone. The wake takes 1.2
   to 1.6 us at every corner, for 2.1 uA more sleep current.

3.6 Standing current copied high
   The sensing nmos has its drain near 1 V while the diode sits near
   0.45 V, so it copied the standing current 6 to 23 % high and the
   thresholds fell by about 0.035 uA. The returning source is drawn 12 %
   wider.

3.7 Ratioed mirror in the standing-current branch
   A w = 2 um diode mirrored three times gave 1.84 times instead of 3,
   through narrow-width effects. Every device of the branch is now
   w = 6 um at a 1:1 ratio.

3.8 Wake-up in the dark after sleep entry
   The first link run woke once more in the dark. Entering sleep lifts the
   cathode by about 0.35 V and pushes about 3 pC onto pd_bias, and the
   detector then reports light for about 3 us at tt, longer than the
   64-clock blanking. The sequencer now blanks light_raw for 256 clocks
   after entering sleep. A reset was first taken past every blank, so that
   the first wake was not delayed, which 4.2 undid.

3.9 Slow release after a burst
   With 0.75 ib standing, the diode at pd_bias has little conductance in
   the dark, so after a burst pd_bias discharges slowly towards its dark
   level, and the sensed current reaches the release threshold late
   (4.13). A larger standing current, switched on by rx_en and returned at
   vs in the same way, speeds the discharge without adding sleep current.
   The detect_burst bench (bias and detector schematic) runs 10 us of
   20 uA average, a 2 us gap and 2 uA, awake. The table gives the release
   after the burst in us (tt / ss_cold / ff_hot) for each step.

   ==============================================  ====================
   Detector                                        Release (us)
   ==============================================  ====================
   3.75 ib awake, return 12 % wider (3.6)          1.44 / 1.78 / 1.22
   with the copy cascoded (3.10)                   1.70 / 2.10 / 1.42
   with vs clamped (3.11)                          1.36 / 1.72 / 1.14
   7.5 ib awake                                    1.10 / 1.42 / 0.90
   10 ib awake                                     1.00 / 1.30 / 0.82
   12.5 ib awake, 20 pF bypass, 0.38 us filter     0.90 / 1.18 / 0.74
   ==============================================  ====================

   Doubling the width of both diode devices at 10 ib gave 1.02 / 1.34 /
   0.84 us, no gain, because their gate capacitance grew with their
   conductance. An AC run at tt with 0.5 uA of light read 30 pF and
   5.0 kohm at pd_bias with 12.5 ib, a gm/Id of 15 /V, so the diode then
   runs in moderate inversion. The bypass was cut from 24 to 20 pF, the
   least the plan allows.

3.10 Copy error with a large standing current
   With 3.75 ib awake, the 12 % wider return of 3.6 moved the awake
   thresholds to 0.93 and 0.60 uA at tt (detect bench), because the copy
   error it corrects depends on the corner and on the current. xmd2 now
   works through a cascode whose gate comes from a small replica stack
   (0.375 ib), which holds its drain within 40 mV of pd_bias, and each
   return source now has the width of the source that it matches. The
   awake thresholds then lay within 0.02 uA of those asleep at every
   corner. With the cascode, xmd2's drain capacitance joined vs while both
   sat near vss in bright light, and the release slowed (3.9).

3.11 Sense node held at vss in bright light
   In bright light xmd2 pulls vs to vss, and after the burst vs must climb
   the whole way to vr through the filter. An nmos clamp from vdd to vs,
   with its gate at vr, now stops vs about one gate-source voltage below
   vr (0.32 V at 20 uA at ss_cold). Its gate-source voltage is zero at
   either threshold, so it is off there.

3.12 light_raw moved by the switched standing current
   With both awake sources switched together, a wake under 2 uA of light
   dropped light_raw for 0.66 and 0.88 us (tt and ff_hot), because the
   return at vs arrives at once while pd_bias takes about 1 us to charge.
   A sleep entry in the dark raised light_raw for 1.99 / 2.34 / 1.75 us
   (tt / ss_cold / ff_hot) for the opposite reason (detect_burst bench).
   The return at vs is now switched through about 0.8 us of RC, and both
   figures read 0 at every corner. In the link bench at tt (TIA and
   post-amplifier extracted, the rest schematic), light_raw still falls
   0.47 us after rx_en rises, as the TIA's inputs pull charge from
   pd_bias, and returns 1.10 us after it (0.26 and 1.80 us before), which
   is before the end of SETTLE.

3.13 No assert at ss_cold with a low bias
   Over mismatch at ss_cold, sample 24 (the lowest bias current of the 30)
   never asserted at 1.5 uA and failed detect_weakest_extremes. ob fell
   only 0.74 V below vdd, and the second stage's output reached 0.73 V,
   short of the inverter's threshold. xrlb was lengthened from 1300 to
   2000 um and the second stage's resistor load replaced by a copy of ib,
   so that xmc turns on fully once it sources more than ib. With the
   longer xrlb and the resistor load, the comparator took 0.27 us from the
   crossing of vs and vr to the fall of light_raw at ss_cold, and 0.09 us
   with the copy of ib. xrb was then lengthened from 227 to 251 um and xra
   shortened from 687 to 677 um, which put the thresholds back at 0.80
   and 0.55 uA at tt.

3.14 Detector for burst mode, final figures
   The detect bench now takes its first step to iph_ua asleep and a
   second one awake, and light_raw must assert in both. The sense filter
   reads 0.38 / 0.47 / 0.30 us (tt / ss_cold / ff_hot) from an AC run at
   vs with 0.5 uA of light. The detect and detect_burst benches (bias and
   detector schematic) give the figures below, nominal and, where a range
   is given, over 30 mismatch samples. The thresholds are those awake, and
   the wake time is from sleep at 1.5 uA.

   ========================  =============  =============  =============
   Figure                    tt             ss_cold        ff_hot
   ========================  =============  =============  =============
   Assert (uA)               0.80           0.59           0.97
   Release (uA)              0.55           0.41           0.65
   Assert, samples (uA)      0.60 to 1.00   0.44 to 0.76   0.73 to 1.22
   Release, samples (uA)     0.36 to 0.75   0.26 to 0.58   0.41 to 0.89
   Wake from sleep (us)      1.49           1.44           1.39
   Release after 20 uA (us)  0.92           1.24           0.74
   Same, samples (us)        0.82 to 1.06   1.08 to 1.42   0.66 to 0.86
   Assert after gap (us)     0.42           0.44           0.38
   Same, samples (us)        0.34 to 0.48   0.36 to 0.52   0.30 to 0.46
   Sleep current (uA)        4.82           2.74           7.23
   ========================  =============  =============  =============

   At the five crossing corners that ``make crossings`` uses (nominal
   devices, run one by one) the release takes 0.82 to 1.26 us and the
   assert 0.36 to 0.44 us. The release is longest at ff, 85 C and 1.62 V
   with high passives, where the high resistors lower the bias current and
   with it the standing current (thresholds 0.67 and 0.44 uA). light_raw
   asserts at 1.5 uA at every crossing, asleep and awake. The spread of
   the thresholds over mismatch grew from 0.044 to 0.089 uA (release,
   1 sigma at tt). Awake sources of four times the area lowered it only to
   0.081 uA, so most of the rest comes from the match of xmd1 and xmd2
   at 12.5 ib. The detector draws 0.38 uA more asleep (4.44 uA before),
   and the power bench at tt reads 13.92 uA of sleep current (13.61 uA
   before).

   On the whole receiver (TIA and post-amplifier extracted, the rest
   schematic), the offset bench reported no light in any of 30 dark
   samples at tt, ss_cold and ff_hot, and its offset rows held (worst
   3 sigma -7.4 mV, at ff_hot). After the reset of the reset bench
   light_raw stayed high for 2.64 and 3.07 us at tt and ss_cold, inside
   the 5.12 us blank. At ff_hot it had already released before the reset
   and did not rise again. The link bench at tt (4 uApp) raised light
   2.87 us after the light (3.47 us before) with 127 bits right, and its
   eye over the first period after light narrowed from 0.98 to 0.80 UI,
   because the slow offset loop alone has 0.6 us less to settle. The
   burst bench at tt received every bit of all three bursts. light_raw
   fell 0.91 us after the first loud burst and 0.72 us after the soft
   one. It rose 0.44 us into the soft burst and 0.11 us into the last
   loud one, and light rose 1.95, 2.11 and 1.79 us after the start of
   each burst. ss_cold and ff_hot were not run on the burst bench.

4. Sequencer
------------

Found with the seq_smoke bench.

4.1 Clock counted 1.5 times too fast in d_cosim
   An adc_bridge with a band between in_low and in_high passes 0, X, 1, which
   the Verilog counts as two rising edges. Every bridge into the sequencer
   has one threshold at vdd/2.

4.2 Wake-up in the dark after a reset
   Found with the sequencer's own bench (seq_sim). A reset while rx_en is
   high drops rx_en, which the analog blocks take as a sleep entry, and
   the detector then reports light for about 3 us. With the timer reset
   past every blank, the sequencer woke once in the dark after a reset in
   SETTLE, in ACTIVE or during the sleep blank (9 failing cases over the
   three bias scales). A reset now starts the timer 128 clocks (5.12 us)
   before the end of the sleep blank, and every case passes. The first
   wake after power-up is delayed by those 5.12 us, so the link bench's
   light now starts at 5.5 us, after the blank.

4.3 Reset test passed a missing reset
   With the clock running while rst_n was still unknown, every flop took
   its else branch and became known before the reset, so a copy of the
   sequencer with light's reset removed gave no unknown output. The reset
   test now holds the clock unknown until the reset too, and that copy
   gives 10 unknown outputs.

4.4 Reset test never reset in ACTIVE
   The random stimulus reached every state but no reset landed in ACTIVE.
   The resets are now placed in each state, and three of them last 1 ns.

4.5 Logic cases too slow with the model
   The receiver's model runs on its own step whatever rx_en does, and with
   the short step of its first version the logic cases with it built in
   would have taken about an hour. The data checks are built and run on
   their own (``RECEIVER_MODEL``), and ``seq_sim`` takes about 50 s.

4.6 Icarus limits in the testbench
   Icarus returned empty strings from a conditional operator on strings
   and does not take ``ref`` task arguments. The testbench uses if-else
   and an enumerated selector instead.

4.7 Data cases blind to the error rate
   The data cases ran the receiver's model at its design targets (2 kohm,
   250 MHz, 215 nA) and took the best of 96 phases over 127 bits, so they
   passed at 1.5 uA, where the model fitted at tt has an error rate of
   3e-3. They now run the model with the parameters that the model bench
   fits at tt, from ``bench/seq/receiver_params_tt.txt`` (``make
   model-params``), and with its noise off, as a check of function at
   both ends of each range (2.07 and 20 uA average in the high range, 10
   and 150 uA in the low range). The error rate comes from the model
   bench.

4.8 Noise-free data passed a stalled loop
   With the offset loop's gains cut to 5 % in a copy of the parameters,
   every data case still received 127 of 127 bits, because without noise
   any threshold between the two light levels decides every bit right.
   When light rises, each data case now also takes the loop's correction
   less the average light and requires the slicer to sit at least 0.4 of
   the range's lowest peak-to-peak light from the nearer level, which
   costs at most about 1 dB at the lower end. The same copy then fails
   four of the five data cases.

4.9 Slicer off centre at the top of each range
   With the fitted tt parameters the slicer is 0.37 of the peak-to-peak
   light below centre when light rises at 20 uA in the high range, and
   0.32 at 150 uA in the low range (5.3 and 53 uA from the zero level),
   while it is centred within 0.01 at each lower end. Once both levels
   drive the cells into their limit, the sensed output changes with the
   threshold only through the duty cycle, so the loop takes longer than
   SETTLE. The cases pass, because the margin left still exceeds the
   range's lower end. No transistor bench ran data from sleep at the top
   of a range then. The link bench now does (5.10 and 5.11).

4.10 Detector dip after the wake
   SETTLE was cut from 256 to 50 clocks with the end-of-SETTLE sample
   kept, and the sequencer's bench then failed 12 cases: at 1.5 uA it
   woke three times and never raised light. Waking from sleep pulls
   charge from pd_bias, and the detector drops light_raw for a while.
   The link bench at tt at 4 uApp (TIA and post-amplifier extracted, the
   rest schematic) shows the same: light_raw rises 1.22 us after the
   light, rx_en 1.59 us, and light_raw falls 0.26 us after rx_en and
   returns 1.80 us after it. SETTLE now enters ACTIVE on the first
   synchronised light_raw after SETTLE_CYCLES, and returns to sleep only
   after SETTLE_LIMIT_CYCLES (256, the old SETTLE), so a flash still
   costs 10.24 us awake. At 4 uApp light then rises 3.47 us after the
   light at tt, set by the detector's return rather than by SETTLE.

4.11 SETTLE and fast lengths
   With 30 clocks of fast in a SETTLE of 50, the soft burst of the
   bench's data case raised light 3.36 us after its start, against the
   3 us row, because the behavioural detector takes 1.2 us at 2 uA and
   the synchroniser and debounce 0.4 us. fast now lasts 25 clocks
   (1.0 us) and SETTLE 32 (1.28 us), and the same burst raises light
   after 2.68 us. The 2 us target cannot be met at 4 uApp while the
   detector and the debounce alone take 1.6 us. The model's fast loop
   (1 MHz crossover, 60 degrees) settles in about five time constants of
   160 ns, and the 7 clocks after fast are left for the switch-over of
   the transistor loop, whose size is not known yet. Both counts are
   parameters, to be set again once the transistor fast mode is in.

4.12 Slicer held off centre by the pattern
   With the fast mode in the model (fitted tt parameters, fast gains and
   pole at their design targets), the slicer sits between -0.047 and
   0.070 of the peak-to-peak light from centre when light rises, against
   the design target of 0.05. The fast loop follows the low-frequency
   content of PRBS7 (lines from 2 MHz up) and stops on whatever part of
   it was under way when fast fell, and the slow loop corrects little of
   that in the 7 clocks left. The data cases require 0.1, which the
   model without the fast mode misses by far (-0.45 at the top of each
   range, five failing cases). A lower fast sense pole or a longer tail
   of SETTLE would reduce the spread at the cost of margin or time.

4.13 Detector too slow for 2 us gaps
   The burst bench at tt (TIA and post-amplifier extracted, the rest
   schematic) kept light_raw high from the first loud burst through the
   2 us gap and the whole soft burst, and it fell 1.83 us after the soft
   burst ended. The soft burst therefore got no acquisition and no rise
   of light, and its 127 bits count as errors. The detector alone
   (scratch run, bias and light_detector schematic) released 2.08 us
   after 10 us of 20 uA at ff_hot, and not within 2 us at tt and
   ss_cold. The link bench at tt shows 1.82 us after 2 uA and 2.40 us
   after 20 uA. The sequencer cannot see a gap that light_raw does not
   show, so with the debounce the gap must last about 0.4 us more than
   the detector's release. This is left open for the detector: its
   release after a loud burst must come within about 1.5 us. The data
   case of the sequencer's bench uses 4 us gaps, which the behavioural
   detector resolves.

4.14 Reset test in the gap
   GAP and the end of SETTLE look alike at the outputs, so the reset test
   takes the state from the design to place its resets, which now fall
   twice in each of the four states, and burst toggles at random. A copy
   of the sequencer without the reset of fast gives 10 unknown outputs,
   the clean one none.

4.15 Flow with the new ports
   burst enters through its own two-flop synchroniser and is constrained
   with light_raw and low_range, and fast is loaded with 30 fF. The
   stock flow routed the block in the same 80 um die with no violation,
   with 9.26 ns of setup slack (slow corner) and 0.16 ns of hold slack
   (fast corner) in 199 s, so its settings did not change.

4.16 Fast and SETTLE set on the transistor loop
   With fast high for 25 clocks (1.0 us), the transistor fast mode left
   the slicer 0.34 of the eye off centre at 40 uApp at ss_cold, and with
   1.5 us it came within 0.05 (2.27). fast now lasts 38 clocks (1.52 us)
   of a SETTLE of 48 (1.92 us), so the slow loop has 10 clocks after the
   hand-over. On the burst bench (TIA and post-amplifier extracted, the
   rest schematic) the soft burst then raised light 2.75 / 2.83 /
   2.71 us after its start (tt / ss_cold / ff_hot), within the 3 us row,
   and on the link bench light rose 3.39 to 3.55 us after the light at
   4 uApp. The sequencer's bench uses the same counts.

4.17 Blank in ACTIVE counted from the wake
   ACTIVE's blank of 64 clocks counted from its own entry, so in burst
   mode a burst that ended within 2.56 us of its rise of light was not
   seen, and light stayed high into the gap. Only rx_en's edges disturb
   the detector, so the blank now counts from the wake (a counter that
   SLEEP clears), and GAP and the states reached from it are never
   blanked. The sequencer bench's blank cases now measure from the rise
   of rx_en, and the reset case checks that light_raw is low at the end
   of the reset's blank. seq_sim reports 0 failures, and both planted
   sequencer faults still fail it.

5. Testbenches
--------------

Figures come from the link bench.

5.1 Link transient stalled at 15.78 us
   The 25 MHz clock's falling edge fell exactly on a breakpoint of the light
   stimulus, and the XSPICE event there drove the timestep to 6e-23 s. The
   clock is offset by 3.3 ns, so its edges never meet the stimulus's
   0.5 ns grid.

5.2 Link bench too slow
   A print step of 50 ps also capped the internal step, so the link bench
   needed more than 15 minutes at tt. With a 0.5 ns print step the
   breakpoints and the truncation error set the step, and the run takes
   about 2.5 minutes with every bit still received.

5.3 Stale stimulus
   The link stimulus kept 4000 bits after the bench grew to 5000, because
   its make rule did not depend on the Makefile's arguments. The light then
   ended 4 us early. The stimuli are regenerated with make -B stimuli and a
   test compares them with the generator's output.

5.4 Light-off time written twice
   The link bench's light-off time stood in the post script's arguments
   and again, through the bit count, in the Makefile, so one could change
   without the other. The generator now writes the pattern's start, end
   and unit interval into the stimulus as comment lines, and link.tcl
   reads them from there and fails where one is missing.

5.5 Offset settling read too short
   The settle bench took the last crossing of 0.1 V with ``cross=last``,
   which found the rising crossing at the step, so a loop stuck at the
   rail read 0.00085 us. Each window is now read up to the last sample at
   or above 0.1 V, and a window that never settles reads its whole
   length. The planted fault ``offset_low_sources_open`` reads 20 us
   against 10.24 us with the new measure.

5.6 Test files left in the tree
   tcltest's temporary directory defaults to the working directory, so
   the measurement tests wrote ``readme.md``, ``table.md`` and
   ``config.toml`` into the repository root, where they were committed.
   Every test file now sets its temporary directory to ``build/tests``,
   and CI fails on any file that a run leaves outside ``build/``.

5.7 Input-referred noise read high behind a band limit
   With the band-limited post-amplifier the noise bench read 247.2 /
   247.6 / 253.8 nA (tt / ss_cold / ff_hot) against 240.4 / 238.7 /
   248.8 nA before, although the input-referred density at every
   frequency was unchanged. ngspice's ``inoise_total`` refers each step's
   output noise by the gain at the step's upper end, which overstates the
   noise where the gain falls within a step, and the decade grid of 20
   points had 12 % steps. The bench now integrates ``inoise_spectrum``
   squared by the trapezoid rule on a grid of 100 points a decade, and
   reads 239.4 / 235.8 / 248.1 nA with or without the band limit, within
   0.01 nA of each other. The same integral in Python on a grid of 400
   points a decade gave 248.13 nA at ff_hot.

5.8 Offset loop's operating point latched at 1.98 V
   At the crossing ss, -40 C and 1.98 V with 150 uA in the low range, the
   dc_loop bench on the extracted TIA found no unity-gain crossing: its
   operating point had C_int at vdd, Ms off and the TIA railed with 114 mV
   between its inputs, a second solution of the DC equations. The bench
   was then given a starting point near the working levels. That state
   was the TIA folded back (2.15), and since the overload rescue the loop
   has one state: the rail_start rows wake it from either rail and from
   the sleep hold at every corner and at 1.98 V, and dc_loop finds the
   working point without a starting point, 68.6 degrees at ss, -40 C and
   1.98 V with 150 uA. The start was therefore removed. The receiver's
   configuration keeps 1.98 V as a row of its own.

5.9 Link bench time in the dark
   With SETTLE shortened the link bench no longer needs 16 us of light,
   so the light now lasts 6 us (1500 bits) and the record 31.5 us, which
   keeps the 20 us of darkness after the light. A run still took about
   8.6 minutes of CPU at tt, because the step stood at the print step's
   cap of 0.5 ns in the dark as well (about 2600 points a microsecond,
   against 4100 with data). With the step capped at 5 ns the dark needs
   about 1000 points a microsecond, set by the clock's edges, and the run
   took 4.4 minutes of CPU at tt with every figure within 0.1 mV. The
   reset and burst benches use the same cap. ``signoff sim`` at -j 1 took
   19.5 and 24.1 minutes of CPU for the four link runs at ss_cold and
   ff_hot, 5.8 / 5.9 / 4.7 minutes for one burst run (tt / ss_cold /
   ff_hot) and 1.4 minutes for one reset run at tt.

5.10 Range of the link bench
   The link bench chose the low range from the level (``ipp > 12u``),
   so the top of the high range (40 uApp) could not be run. The range is
   now a parameter of its own (``low``, 0 by default). A row that names
   a level or range gets runs of its own, so the rows at 40 uApp and in
   the low range share theirs, and the rows without one share the default
   run with the locked link rows.

5.11 Eye after light before the fast mode
   The link bench now measures the eye over the first PRBS7 period after
   light with the eye bench's procedure. With the offset loop's ``fast``
   pin not yet acting, the figures show the slow acquisition of 4.9 and
   R33 (TIA and post-amplifier extracted, the rest schematic). light
   rises 3.2 to 3.5 us after the light at 4 uApp and 1.8 to 2.2 us at the
   other levels, every corner. The table gives the eye width in UI and
   the bits received.

   ==========  ================  ================  ================
   Level       tt                ss_cold           ff_hot
   ==========  ================  ================  ================
   4 uApp      0.98, 127         0.77, 127         0.91, 127
   40 uApp     0.59, 127         0.31, 127         0.70, 127
   20 uApp     0.81, 127         0.81, 127         0.70, 127
   300 uApp    closed, 97        closed, 73        0.72, 127
   ==========  ================  ================  ================

   At 300 uApp in the low range the output's duty cycle stays at 0.59
   from light to the end of the light at tt. The eye rows stand open
   until the offset loop's fast mode is in.

5.12 Burst bench
   The burst bench wakes on a loud burst (40 uApp) and then receives a
   soft (4 uApp) and a loud burst, each after a 2 us gap, in 22.8 us.
   The first burst raised light 1.95 / 2.07 / 1.91 us after its start
   (tt / ss_cold / ff_hot) with 127 bits. At ff_hot the soft and the
   last burst raised light after 2.39 and 1.83 us with every bit right.
   At tt the detector held light_raw through the first gap (4.13), so
   the soft burst had no rise of light, and at ss_cold neither gap
   showed. rx_en stayed high throughout at every corner.

5.13 Reset bench with a short SETTLE
   With SETTLE at 32 clocks, light may rise before the reset of the
   reset bench, and the receiver then sleeps once the detector releases,
   so the reset could land with rx_en low. The light now lasts 2 us
   (500 bits) and the reset comes 1 us after it, and the record ends at
   17.5 us. At every corner rx_en was high at the
   reset, light_raw stayed high for 2.51 / 2.86 / 2.25 us after it
   (tt / ss_cold / ff_hot), and no wake-up followed.

5.14 Supply share deck
   The figures of 2.28 to 2.33 come from a scratch deck that was not
   committed, run under ``signoff sim`` (TIA and post-amplifier extracted,
   the rest schematic). It builds the high-range receiver at 2 uA as the
   supply bench does, with a copy of the offset loop whose vdd is split
   into five groups on supplies of their own:

   - Ms, Mr and their copies, with the follower, Mr's reference and C_int
   - the rescue comparator
   - the sleep path and its copy
   - the sleep hold
   - the rest of the loop

   Each group and then the receiver's own vdd is rippled alone, and
   zero-volt sources in series with each group's connection to ``in`` and
   ``in_rep`` give the currents it draws. A last pair of runs drives equal
   AC currents into ``in`` and ``in_rep``, and then into ``in`` alone,
   which gives the TIA's conversion of a common-mode input current. The
   deck's whole figure at 100 MHz came within 0.25 uA/V of the supply bench
   at every corner.

5.15 Planted fault of the range switches
   The fault offset_low_sources_open lifted the copies' drains off ``in``
   and ``in_rep``, which 2.29 moved behind the range switches, so its
   patch no longer applied. It now lifts the range switches' drains
   instead, with the same effect. On a scratch copy of the tree with the
   patch applied, the settle bench read 20 us in the low range at tt
   (offset_settle, at most 10.24 us). With the patch of
   offset_rescue_inputs_swapped on another copy, rail_start met its rows
   at tt, and at ss_cold it read 20 us and -793 mV at 150 uA from vdd
   (offset_rail_settle), so that fault is caught at ss_cold only.

5.16 Slicer's place over the period after light
   The acquire bench placed the slicer over the period before the
   hand-over and over the last period of its run, while the link bench
   judges the first period after light. It now also places the slicer
   over that period, and prints the swing there, the output's duty cycle
   over it, and x at light and 1 ns before the end, because a find at the
   run's last point returns nothing. Figures from scratch copies that
   wrote out internal nodes are marked as such in the entries that use
   them, and those copies are not committed. A run takes 1.7 minutes of
   CPU at tt, against 4.9 to 5.6 minutes for one link run.

5.17 Link record at the levels without dark rows
   The rows at 40 uApp and in the low range read only the wake and the
   first period after light, which ends before 11 us, while the record
   keeps 20 us of darkness for the dark rows of the default run. Those
   runs now end their record at 12 us (parameter ``record``). One run at
   40 uApp at tt then took about 4 to 5 minutes of CPU on a loaded host
   against about 7.5 minutes with the whole record, with the same light
   time, bits and eye.

5.18 Rescue fault no longer caught
   The planted fault that swaps the rescue comparator's inputs failed
   ``offset_rail_settle`` at ss_cold, where the TIA folded at 150 uA. With
   the TIA's low-range output drive (6.18) the fold is gone within the
   loop's reach: the faulty copy settled from either rail and the hold
   within 5.5 us at every corner and level of the row (CI's fault run),
   and on the rail_start bench at 250 and 400 uA in the low range the
   design and the faulty copy gave the same figures at every corner,
   both failing where the loop's sources run out (``signoff sim
   signoff/lomfiberfrontend.toml rail_start --at iph_ua=250,400 --at
   x_start=0,1 --at low=1``, TIA and post-amplifier extracted). No row
   now shows what the rescue does, so the fault stands open in the open
   items rather than being swapped for one that is caught. The rescue is
   kept as protection against a fold that a later TIA might bring back.

6. TIA
------

Figures in 6.1 to 6.6 come from the tia_block bench, and for 6.2 from the
tia_loop bench. Entries 6.7 to 6.14 come from ``signoff sim
signoff/lomfiberfrontend.toml`` with the noise, tia_loop, tia_ac and
decision benches, and for 6.14 with the model bench and the receiver's
other benches. While the first stage and the low-range sinks were sized,
the TIA was simulated as its schematic, from a copy of that configuration
which lists the schematic in place of the drawn cell and is not
committed; the figures of 6.10 and 6.14 are on the extracted TIA.

6.1 Noise over the limit at 5 mS a side
   With the planned 5 mS a side the TIA alone gave more than 250 nA rms,
   because the kit's nfet shows an excess noise factor near 2.2 and the
   Cherry-Hooper stage's second device adds noise too. The input pair runs
   at about 11 mS a side, and the TIA draws about 4 mA instead of 3 mA.

6.2 Phase margin at ss_cold
   With RF_high at 2.0 kohm the open-loop gain of 66 at ss_cold left too
   little phase margin. RF_high is 2.4 kohm with 70 fF across it, which
   gives 63.5 degrees at ss_cold on the whole receiver.

6.3 Loop-gain bench without an inner node
   RF sits inside the tia cell, so a loop break at its ends has no node
   that an extracted netlist keeps. The tia_loop bench instead measures the
   two-port admittances at the TIA's inputs and outputs and computes the
   loop gain from them, which agreed with a double injection at the RF
   ends within 0.2 degrees on a scratch copy.

6.4 Low range weakest at ff, 85 C and 1.62 V
   The low range gave 48.4 dBohm at ff, 85 C and 1.62 V against 50.9 at
   tt (tia_ac, schematic). Removing the nmos halves of the RF_low switch
   changed nothing there, because they never conduct at the input common
   mode. The cause is the lower loop gain at 1.62 V together with low
   resistors at that corner, and a wider switch only lowers the figure
   further (47.5 dBohm with a 400 um switch). The pmos alone is 128/0.15
   um, 100 ohm at ss_cold and 37 ohm at ff, 85 C and 1.62 V. No row bounds
   the low-range transimpedance, and eye_low holds there (0.98 UI,
   1573 mV).

6.5 TIA alone fastest at ss_cold
   With a fixed 20 uA bias the tia_block bench showed ss_cold as the
   fastest corner, while the bias block gives the TIA 13.9 uA there and
   27.0 uA at ff_hot. The bench now takes its bias current as a parameter,
   and the TIA's own configuration sets it per corner.

6.6 Slow tail in a single-ended step
   A step through the photodiode alone showed a 1.4 % tail at the extreme
   corners, from common-mode drift against ideal source currents. The
   step-response bench applies a differential step, which is what the
   negative-impedance pairs must settle.

6.7 Noise over the limit to exactly 250 MHz
   Integrated to exactly 250 MHz, the noise bench gave 240.4, 238.7 and
   248.8 nA at tt, ss_cold and ff_hot, and 272.4 nA at ff_hot and 1.62 V
   (extracted). A ``.noise`` with the contribution of each device at
   ff_hot and 1.62 V put 50 % of the noise power in the first stage's
   input pair, 17 % in the feedback pair behind it, 5 % in its
   negative-impedance sources and 12 % in its four resistors. RF_high gave
   7 % and the photodiode model's 20 ohm 2 %. The first stage therefore
   sets the f^2 part, its feedback pair included: that device's noise
   reaches the input through the admittance at xp over gm1 times gm2.

6.8 Input pair doubled in the shared stage
   Both stages got twice the pair (320/0.25 um a side on a 35x tail) and
   half the drain resistor (res_high_po_5p73), which keeps xp at its DC
   level. With the stage's feedback resistor unchanged the noise fell to
   230.6 nA at ff_hot and 1.62 V, but the loop gain rose 3.5 dB and the
   high-range phase margin fell to 31.7 degrees at ff_hot (schematic). A
   feedback resistor of 1.63 kohm restored the loop gain, and the margin
   still fell to 45.2 degrees while the noise returned to 248.3 nA. The
   second stage's pair, twice as wide, loaded the first stage's output
   and halved the stage's bandwidth (705 to 329 MHz at tt, one stage
   driving another), and the feedback pair's noise did not fall, because
   the admittance at xp grows with gm1.

6.9 First stage as a cell of its own
   The first stage became its own cell, tia_input, so that the second
   stage keeps its pair and its load on the first stage. With only the
   pair and its tail doubled (feedback resistor 1.63 kohm) the high-range
   margin was 57.9 to 67.4 degrees, and the noise 251.6 nA at ff_hot and
   1.62 V, now with 25 % of the power in the feedback pair.

6.10 Feedback pair at three times the current
   The feedback pair of tia_input runs at 1.28 mA (16x tail, 72/0.15 um a
   side), with 0.50 kohm loads and a 0.97 kohm feedback resistor, so that
   the stage's gain stays at the second stage's 15.7 dB. The input pair is
   320/0.18 um a side at 1.4 mA: 480 um or 25 % more current each gained
   only 4 to 6 nA on the schematic, and L = 0.18 um gained 7 nA. The
   extracted TIA gives the figures below (the noise at the crossings from
   ``signoff sim crossings/lomfiberfrontend.toml noise``), against the
   previous TIA.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss_cold
        - ff_hot
        - Before, worst
      * - Noise, 1 kHz to 250 MHz (nA)
        - 171.0
        - 167.5
        - 181.9
        - 248.8
      * - Noise at 1.62 V (nA)
        - 179.6
        - 167.5
        - 196.0
        - 272.4
      * - Noise at the decision (nA)
        - 356.2
        - 238.9
        - 447.3
        - 679.7
      * - Phase margin, high and low range (deg)
        - 67.2, 71.2
        - 74.3, 83.9
        - 66.5, 68.7
        - 52.6, 63.6
      * - Transimpedance (dBohm), bandwidth (MHz)
        - 67.4, 531
        - 68.3, 328
        - 66.1, 626
        - 66.1, 360
      * - TIA supply current (mA), tia_block
        - 6.0
        - 3.9
        - 8.5
        - about 4, tt

   The worst crossing is ff, 85 C and 1.62 V at 196.0 nA. The active
   power is 17.9 mW at tt and 26.2 mW at ff_hot, and the sleep current
   13.6 uA at tt and 19.1 uA at ff_hot (18.8 uA before). The noise at the
   decision still misses its 260 nA at tt and ff_hot, because the chain
   runs to 306 to 352 MHz, which the band limit must cut. The model bench
   gives a sensitivity of -20.2, -22.1 and -19.1 dBm at tt, ss_cold and
   ff_hot (-18.6, -20.6 and -17.5 before), with its bandwidth within
   1.8 % of the transistors. Both eyes, the offset (6.7 mV at 3 sigma over
   30 samples at tt), the offset loop's margin and settling and the power
   rows hold at every corner, and the link bench received 127 bits at tt.
   The planted doubled TIA bias now takes the high-range margin to 28.9
   to 36.5 degrees (extracted), against 66.5 to 74.3 without it.

6.11 Low-range common mode of the first stage
   In the low range the sinks at the first stage's outputs drew 300 uA
   from loads now 0.50 kohm, which left those outputs 0.13 V above their
   high-range level at tt (1.547 against 1.417 V). The sinks are now 7.5x,
   600 uA, which puts them at 1.420 V.

6.12 Low-range sinks as the largest noise source
   The low range's noise at the decision was 719.3, 598.1 and 913.9 nA at
   tt, ss_cold and ff_hot (decision bench, extracted), and the model bench
   gave a low-range sensitivity of 6.79, 9.81 and 7.95 uA against 10 uA.
   A ``.noise`` of the whole receiver in the low range at 10 uA average,
   with the contribution of each device (schematic copy of the receiver's
   configuration, integrated to 10 GHz at the output), put 34, 37 and 31 %
   of the output noise power in the two sinks at the first stage's
   outputs, 16.7, 18.4 and 14.3 mV each against 40.5, 42.7 and 36.0 mV in
   all. At tt 18 % of each sink's power was flicker noise. The mirror's
   diode and its pmos leg reach both outputs alike and gave less than
   0.05 mV.

6.13 Degeneration in the mirror's ratio
   Each sink got a res_high_po_5p73 of 7.53 um in its source and the diode
   a res_high_po_0p69 of 6.83 um, 0.28 V on each at tt, in the devices'
   7.5 ratio. On the schematic this took the noise at the decision to
   617.3, 490.7 and 807.7 nA (732.5, 596.3 and 942.9 without), with the
   phase margins unchanged, but it missed in two ways. The sinks drew
   7.54 times the diode's current against 7.88 before, because without
   degeneration their higher drain voltage had raised their share, so the
   first stage's outputs sat 12 mV higher in the low range (1.451 against
   1.439 V at tt). The diode's higher gate left the pmos leg 0.23 V at
   ss_cold through its 2/0.15 um switch, 0.02 V above its saturation
   voltage. The sink resistors are now 7.05 um long, so the diode's
   resistor is 7.9 times theirs, and the switch is 8/0.15 um in four
   fingers, which gives the leg 0.39 V at ss_cold.

6.14 Degenerated sinks, final figures
   The sink resistors carry 0.28 V at tt, 0.21 V at ss_cold and 0.35 V
   at ff_hot. The first stage's outputs stay within 2 mV of their former
   low-range level (1.438, 1.351 and 1.536 V at tt, ss_cold and ff_hot,
   against 1.439, 1.352 and 1.538 V), and the sinks with their resistors
   give 7.1, 7.9 and 6.7 % of the output noise power (6.5, 7.0 and 5.7 mV
   a side, schematic). The sinks are off in the high range, which is
   unchanged. The table below compares the extracted TIA with the previous
   one, each figure from ``signoff sim signoff/lomfiberfrontend.toml BENCH
   --corner tt,ss_cold,ff_hot`` with the bench named in its row.

   .. list-table::
      :header-rows: 1

      * - Figure (bench)
        - tt
        - ss_cold
        - ff_hot
        - Before, tt / ss_cold / ff_hot
      * - Low-range noise at the decision, nA (decision)
        - 606.8
        - 492.9
        - 784.5
        - 719.3 / 598.1 / 913.9
      * - Low-range sensitivity, uA (model)
        - 5.74
        - 8.07
        - 6.85
        - 6.79 / 9.81 / 7.95
      * - High-range noise at the decision, nA (decision)
        - 179.9
        - 127.1
        - 238.6
        - 180.0 / 127.2 / 238.7
      * - Phase margin, low range, deg (tia_loop)
        - 71.7
        - 84.1
        - 69.2
        - 71.9 / 84.2 / 69.4
      * - Low-range transimpedance, dBohm, and bandwidth, MHz (tia_ac)
        - 51.3, 479
        - 51.0, 260
        - 50.3, 595
        - 51.3, 475 / 51.0, 258 / 50.3, 590
      * - Low-range eye, UI and mV (eye_low)
        - 0.98, 1736
        - 0.98, 1609
        - 0.98, 1844
        - 0.98, 1736 / 0.98, 1608 / 0.98, 1843
      * - Settling after a range change, us (settle)
        - 2.50
        - 3.36
        - 2.33
        - 2.50 / 3.35 / 2.25

   The high-range rows of tia_ac and tia_loop moved by less than 0.2 %
   (314.6 MHz at ss_cold and 68.3 degrees at ff_hot at worst). The offset
   loop's margin and settling, the nominal offset (``--samples 0``), the
   active power (26.2 mW at ff_hot) and the sleep current (19.1 uA at
   ff_hot) read as before. The link bench at tt in the low range
   (``--at ipp=20u``) received 127 bits with one wake and no wake-up in
   the dark.

6.15 Supply ripple at the input
   The supply bench (AC on vdd, referred to the input by the chain's
   transimpedance, high range at 2 uA, TIA extracted) gave 54.9 uA/V at
   tt, worst at 100 kHz, where Ms's gate follows x on a C_int returned to
   vss. With C_int returned to vdd on an uncommitted copy of the offset
   loop it gave 20.9, 50.2 and 19.8 uA/V at tt, ss_cold and ff_hot, worst
   between 60 and 100 MHz. A scratch deck that was not committed fed
   the TIA, the offset loop and the other blocks from supplies of their
   own, so that each path could be rippled alone. With C_int on vdd, the
   TIA with the bias and post-amplifier gave 4.3, 13.6 and 18.2 uA/V at
   40 MHz (10.1, 24.2 and 26.1 at 100 MHz), and the offset loop alone 20.4,
   23.2 and 10.0 uA/V at 40 MHz.

   The TIA's share is the input common mode, which follows vdd through the
   second stage's loads and RF (0.91 of the ripple at 1 MHz and 0.26 at
   40 MHz at tt), acting on the difference between the capacitance at
   ``in`` and at ``in_rep``. The replica MIM follows the capacitor corner
   (11.5 % high at ss_cold and 11 % low at ff_hot, about 470 fF), while the
   photodiode does not. A capacitor added at ``in`` in the scratch deck
   balanced one corner at a time (none at tt and about 400 fF at ss_cold,
   while every value made ff_hot worse), so no size of the replica MIM
   serves all three corners.

   The offset loop's share is mostly in phase with the ripple, not a
   capacitance. At tt Ms's gate ``gs`` follows vdd at 0.84 at 1 MHz and
   0.59 at 40 MHz, while Mr's gate follows it at 0.99 and 0.85 behind its
   reference capacitor. The loss at low frequency reads as the nmos
   follower's body effect, which was not simulated device by device. A
   capacitor of 20 to 40 fF from ``in_rep`` to vdd lowered tt and ss_cold
   by a fifth at most at 40 MHz and raised ff_hot, so the TIA cannot
   cancel this path.

6.16 Supply feedforward in the second stage
   The sinks of the second stage's output branch (the feedback pair's tail
   and the negative-impedance sources) take their gates from ``ib_out2``,
   which is fed from ``ib_stage2`` through 160 kohm of res_high_po and
   coupled to ``vdd_sw`` by an nmos gate capacitor. Above about 3 MHz
   their current rises with vdd, and the drop across the loads cancels
   the ripple at the outputs. The reference diode and the input pair's
   tail stay on ``ib``. An nmos capacitor was chosen over a MIM because
   the coupling ratio is set against the sinks' own gate capacitance.

   On the schematic, with the TIA and bias supplies rippled alone, an
   nmos capacitor of 17 to 20 um by 1 um was best at tt and ff_hot and
   24 um at ss_cold, and the figures rose again beyond that. A MIM of 6 um
   square was best at tt and ss_cold but ff_hot needed 9 um, which is why
   the capacitor is a gate. A resistor of 57 kohm left 7.2 uA/V at 10 MHz
   at ff_hot against 3.3 with 160 kohm, and 370 kohm gained nothing at
   1 MHz, where the offset loop sets the figure. The table below gives the
   TIA's share (TIA, bias and post-amplifier supplies rippled) before and
   after, on the extracted TIA with C_int on vdd.

   .. list-table::
      :header-rows: 1

      * - Corner
        - 10 MHz, uA/V
        - 40 MHz, uA/V
        - 100 MHz, uA/V
      * - tt
        - 1.7 to 0.9
        - 4.3 to 0.85
        - 10.1 to 4.2
      * - ss_cold
        - 6.5 to 2.2
        - 13.6 to 3.3
        - 24.2 to 11.0
      * - ff_hot
        - 9.1 to 2.0
        - 18.2 to 2.5
        - 26.1 to 11.1

   The whole receiver on the supply bench then gives 19.8, 34.3 and
   16.1 uA/V with C_int on vdd and 54.9, 50.8 and 61.1 uA/V with C_int on
   vss, so the row of 10 uA/V stays unmet, set by the offset loop's path
   of 6.15. What remains of the TIA's share at 100 MHz is mostly the
   RF_low switch, whose gate and nwell sit on ``vdd_sw``. A diagnostic run
   on the schematic that held both at an ideal quiet source lowered the
   TIA's share at 100 MHz from 6.0, 7.9 and 15.1 to 3.9, 4.8 and
   9.9 uA/V. That change was not built, because the offset loop's path
   sets the row at every corner.

   The TIA's rows moved by less than 1 % (``signoff sim
   signoff/lomfiberfrontend.toml tia_ac tia_loop noise decision tia_block
   --corner tt,ss_cold,ff_hot``, TIA extracted): 314.8 MHz at ss_cold,
   66.15 dBohm at ff_hot, 68.2 and 69.2 degrees of phase margin at ff_hot
   in the high and low ranges, 178.9 nA of input-referred noise at ff_hot
   (193.2 nA at 1.62 V), and 237.3 nA at the decision at ff_hot.

6.17 Low range folded at ss_cold
   In the low range the second stage carries the whole error current
   through RF_low, and its feedback pair had only its own 5x tail. The
   link bench at 300 uApp in the low range received 82 bits at ss_cold
   with the eye closed, because the ones and zeros reach +-150 uA of
   error about the average, where the TIA's output folded back (2.15).
   A DC bench of the TIA alone (tia_overload) holds the offset loop's
   sources at 200 uA average and sweeps the photocurrent from 0 to
   400 uA, so the error runs over +-200 uA. Its first run lifted the
   photodiode's anode by 2 V through the 5 kohm that the small-signal
   benches use for the light detector's diode, which forward-biased the
   photodiode. The output then stopped near +16 mV beyond +40 uA of error
   at ss_cold, and the slope fell to 2 to 3 % of its value at zero error
   at every corner. The anode is now held through 200 ohm. On the previous TIA's schematic the bench gives a
   fold beyond about +-120 uA at ss_cold, with outp - outn at -36 mV at
   +200 uA and the incremental transimpedance at -3.45 times its value
   at zero error. At tt the output kept its sign at +-200 uA, but its
   slope turned negative inside the sweep (-5.94 times).

   The low range now switches a further 7.5x tail (``xmdrv_tail``, on
   ``ib_stage2``) onto the feedback pair's tail, which the stage brings
   out as a port, and two pbias pmos sources of 44/0.5 um return half of
   it to each output through switches on ``high_range``. The output
   common mode in the low range then stays within 40 mV of the high
   range's (1.416 against 1.390 V at tt, 1.334 against 1.323 V at
   ss_cold, 1.509 against 1.469 V at ff_hot, tia_block). The table below
   gives the overload bench on the extracted TIA (``signoff sim
   signoff/lomfiberfrontend.toml tia_overload --corner tt,ss_cold,ff_hot
   --at vdd=1.62,1.98``), which also covers ss at 1.98 V and ff at 1.62 V.

   .. list-table::
      :header-rows: 1

      * - Corner, supply
        - Transimpedance at zero error, ohm
        - Lowest over +-200 uA, share
        - Output at +200 uA, mV
        - Output at -200 uA, mV
      * - tt, 1.62 V
        - 399.5
        - 0.90
        - 82.1
        - -77.0
      * - tt, 1.98 V
        - 418.5
        - 0.97
        - 84.1
        - -82.6
      * - ss, -40 C, 1.62 V
        - 431.7
        - 0.78
        - 90.6
        - -79.8
      * - ss, -40 C, 1.98 V
        - 458.6
        - 0.93
        - 91.9
        - -89.6
      * - ff, 85 C, 1.62 V
        - 341.0
        - 0.95
        - 69.1
        - -66.7
      * - ff, 85 C, 1.98 V
        - 361.4
        - 0.98
        - 72.5
        - -71.6

   The bench's rows ask for a share of at least 0.5 and at least 40 mV
   each way, half of 200 uA through 400 ohm. The link bench at 300 uApp in
   the low range (``signoff sim signoff/lomfiberfrontend.toml link
   --corner CORNER --at ipp=300u --at low=1 -j 1``, TIA and
   post-amplifier cell extracted, the rest schematic) now receives 127
   bits at each corner with one wake and no wake-up in the dark.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Bits
        - Eye width, UI
        - Eye height, mV
        - light after the light, us
      * - tt
        - 127
        - 0.969
        - 1764
        - 2.43
      * - ss_cold
        - 127
        - 0.953
        - 1631
        - 2.51
      * - ff_hot
        - 127
        - 0.953
        - 1886
        - 2.43

6.18 Low-range output drive, final figures
   The added tail raises the second stage's transconductance in the low
   range, so the low range's loop now crosses at 351, 214 and 423 MHz at
   tt, ss_cold and ff_hot with less phase margin, and its band and noise
   grow.
   The high range is unchanged. The table below gives the extracted TIA
   from ``signoff sim signoff/lomfiberfrontend.toml BENCH --corner
   tt,ss_cold,ff_hot`` with the bench named in each row, against the
   figures of 6.14 and 6.16.

   .. list-table::
      :header-rows: 1

      * - Figure (bench)
        - tt
        - ss_cold
        - ff_hot
        - Before, tt / ss_cold / ff_hot
      * - Phase margin, low range, deg (tia_loop)
        - 56.0
        - 69.2
        - 55.3
        - 71.7 / 84.1 / 69.2
      * - Low-range transimpedance, dBohm, and bandwidth, MHz (tia_ac)
        - 52.2, 741
        - 52.7, 485
        - 51.0, 868
        - 51.3, 479 / 51.0, 260 / 50.3, 595
      * - Low-range noise at the decision, nA (decision)
        - 704.7
        - 546.6
        - 901.6
        - 606.8 / 492.9 / 784.5
      * - Low-range sensitivity, uA (model)
        - 6.87
        - 6.34
        - 8.41
        - 5.74 / 8.07 / 6.85
      * - Low-range eye, UI and mV (eye_low)
        - 1.00, 1739
        - 0.98, 1624
        - 0.98, 1852
        - 0.98, 1736 / 0.98, 1609 / 0.98, 1844
      * - TIA supply current, low range, mA (tia_block)
        - 5.24
        - 3.42
        - 7.36
        - high range 6.04 / 3.93 / 8.49

   The high-range rows hold as in 6.16: 313.4 MHz at ss_cold and
   66.15 dBohm at ff_hot (tia_ac), 67.1 degrees of phase margin at ff_hot
   (tia_loop), 178.9 nA of input-referred noise at ff_hot and 193.4 nA at
   1.62 V (noise), and 238.3 nA at the decision at ff_hot (decision). The
   top of the high range gives an eye of 0.98 UI and 1649 mV at worst
   (eye_top, ss_cold). The model bench gives a sensitivity of -22.74,
   -22.91 and -21.76 dBm at tt, ss_cold and ff_hot (-21.80 at ff_hot
   before), within the stretch row's -21.6 dBm, with its bandwidth within
   2.4 % of the transistors. The active power is 18.0 mW at tt and
   26.5 mW at ff_hot. The sleep current is 14.1 uA at tt, and 20.1 uA at
   ff_hot against 19.1 uA before, where the specification bounds it at
   typical conditions only. At 20 uApp in the low range the link bench
   receives 127 bits at each corner, with an eye of 0.94, 0.84 and
   0.95 UI at tt, ss_cold and ff_hot, so ss_cold stays short of 0.9 UI
   at that level.

6.19 Supply share with the quieter offset loop
   With the offset loop's own path cut (Ms's follower body on its source)
   and the low-range output drive in, the supply bench (``signoff sim
   signoff/lomfiberfrontend.toml supply --corner tt,ss_cold,ff_hot``, TIA
   and post-amplifier cell extracted) gives 4.84, 14.19 and 15.41 uA/V at
   tt, ss_cold and ff_hot, each worst at 100 MHz, so the row of 10 uA/V is
   still unmet at the two extreme corners, where the TIA's share of 6.15
   and 6.16 now sets it.

   The RF_low switch was tried with its nwell and its gate each fed
   through a 40 kohm low-pass (res_high_po_0p35, l = 43 um, into a 1 pF
   MIM to vss), on the schematic with ``--schematic``, which reads
   7.58, 9.67 and 20.83 uA/V without the change. The two filters gave
   5.59, 6.67 and 15.32 uA/V, and the nwell filter alone 6.07, 7.38 and
   16.82 uA/V. Because ff_hot stayed about 50 % over the row, the change
   was neither drawn nor kept.

   With that offset loop the TIA's rows were run again at tt, ss_cold and
   ff_hot (TIA and post-amplifier cell extracted) and moved by less than
   3 % against 6.18: 318.4 MHz at ss_cold and 66.15 dBohm at ff_hot
   (tia_ac), 66.9 and 55.8 degrees of phase margin at ff_hot in the high
   and low ranges (tia_loop), 176.9 nA of input-referred noise at ff_hot
   and 190.8 nA at 1.62 V (noise), 236.5 nA at the decision at ff_hot
   (decision), a low-range eye of 0.98 UI and 1624 mV at ss_cold
   (eye_low), 0.98 UI and 1648 mV at the top of the high range at
   ss_cold (eye_top), and 26.5 mW of active power at ff_hot (power). The
   sleep current reads 14.1 uA at tt and 20.1 uA at ff_hot. The link
   bench at 300 uApp in the low range received 127 bits with eyes of
   0.97, 0.95 and 0.95 UI and 1763, 1631 and 1885 mV at tt, ss_cold and
   ff_hot, and at 20 uApp at ss_cold 127 bits with 0.84 UI.

7. Post-amplifier layout
------------------------

Found by the DRC and LVS of ``signoff run signoff/postamp_cell.toml``.

7.1 Cell name clash in Magic
   A subcell named ``pinv`` was taken from a library cell of that name on
   Magic's search path, and stale ``.mag`` files in the working folder were
   loaded and drawn over. Every subcell is now named ``postamp_cell_*`` and
   nothing is saved as ``.mag``.

7.2 Contact spacing on shared guard-ring edges
   The pair, tail and load guard rings share their edges, and each
   generated its own contact cuts there, which gave 17 licon.2 errors.
   Only one ring draws contacts on each shared edge.

7.3 Metal1 area of unused gate pads
   The enable inverter's unused gate pads were 0.067 um2 of metal1, below
   the m1.6 minimum. Those devices get one gate contact each.

7.4 Enable shorted to vdd
   The en port's metal3 stub crossed the vdd riser. en is labelled on its
   own metal3 lane.

7.5 Dummy devices in LVS
   netgen drops only dummies whose every terminal is on one net. The pair
   and tail end dummies have their drains on the tail node and their gates
   at vss, so they stand in the schematic as off devices.

7.6 Band-limit capacitors
   The two MIMs sit above the loads, mirrored about the pair's axis with
   their bottom-plate strips in the middle. The metal3 columns that take
   each load's bottom down to its drain bus continue up into the bottom
   plate on their own side, and each top plate comes down in metal4 and
   crosses over the loads to the other output's column. DRC and LVS were
   clean at the first run, and the area grew from 580 to 874 um2 at
   8.75 um.

7.7 Capacitors left floating at another size
   The first script placed the capacitors for 9.5 um sides. At 8.5 um the
   metal3 columns stopped 0.05 um short of the smaller bottom plates, and
   the receiver's decision bench, which simulates the extraction without
   comparing it with the schematic, read the chain without its band limit
   (395 MHz at tt). The placement is now derived from the side, so the
   plates' inner edges and lower edges stay where the columns and the
   crossings meet them, and ``signoff run signoff/postamp_cell.toml``
   follows every change of size.

7.8 Missing capacitors pass DRC and LVS
   A cell with the capacitors left out of both the schematic and the
   layout script is clean in DRC and LVS, and the cell's gain row still
   passes. The planted fault ``postamp_band_caps_missing`` does exactly
   this, and the decision row catches it at every corner (531 / 343 /
   676 nA against 260 nA, tt / ss_cold / ff_hot).

8. TIA layout
-------------

Found by the DRC and LVS of ``signoff run signoff/tia.toml`` and by the
receiver's benches on the extracted TIA.

8.1 Floating finger in the first stage
   The xp drain strap started at the metal3 column instead of the first
   drain of the A device, which left one finger's drain open. The strap
   now runs from that drain.

8.2 Resistor implant spacing
   The horizontal feedback resistor sat 0.7 um from the vertical loads
   against the 0.84 um of rpm.2. The loads were moved up by 0.6 um.

8.3 MIM spacing
   The tail's metal3 column ran too close to the replica MIM's bottom
   plate (capm.2b, capm.11). It now stops at the second tail strap.

8.4 Contacts at guard-ring corners
   The generator's side and end mcon strips met at the ring corners. The
   end strips now cover 80 % of their edge.

8.5 Gate contacts missing on every pfet
   A generated device with gate contacts on one end sits off its origin
   (0.155 um for an nfet, 0.1775 um for a pfet), and half-grid centres
   shrank the mcon below its minimum, so no cut was written and LVS found
   the gates open. The script records each device's offset and puts every
   contact centre on the manufacturing grid.

8.6 Substrate mark over the nwells
   The guard-ring generator marks the whole inside of a p-tap ring as
   substrate, which covered the nwells inside the outer ring and gave
   implant and tap errors, and LVS found no pfet. The mark is erased after
   each p-tap ring is drawn.

8.7 Via on single-finger gate contacts
   A via1 on the gate contact of a single-finger nfet sat 0.115 um from
   its drain stripes, a metal1 spacing error. The via sits on a raised
   metal1 tab.

8.8 Extracted TIA too slow in the receiver's benches
   Magic extracts one transistor a finger, about 550 in the TIA. With that
   netlist eye_high took 13 minutes at tt against 2 on the schematic, and
   the link bench passed its 20-minute limit at ss_cold. Magic's own
   merge was not usable, because it counts a node's junction area once per
   merged finger and gives each group the mismatch of a single finger. The
   TIA's layout script therefore extracts the GDS it wrote and folds the
   fingers that share all four nets into one instance with m for the
   current and mult for the mismatch area, sharing the junction areas out
   evenly. signoff accepts this netlist for the receiver only after it
   matches the schematic and holds at least half of Magic's own
   capacitance, and the TIA's own configuration keeps Magic's extraction.
   The folded netlist agreed with Magic's within 0.7 % in bandwidth and
   0.2 degrees in phase margin (tia_ac and tia_loop at tt), and the link
   bench runs in about 6 minutes a corner.

8.9 Extraction from memory
   Extracting the layout that Magic held in memory named the substrate net
   VSUBS and moved the low-range phase margin at ss_cold by 5 degrees. The
   script reads back the GDS it wrote and extracts that, as the sign-off
   does.

8.10 A failing layout script passed the build
   Magic exits 0 when a script stops on an error, so the make rule found
   the previous GDS and went on. The rule removes the GDS and the folded
   netlist before it runs Magic.

8.11 Input stage drawn
   tia_input is drawn as a second subcell, 40.6 um wide, with the second
   stage 15.4 um further right and the outer ring widened to match. The
   input pair is one row of 66 fingers of 10/0.18 um, 32 finger pairs in
   the order A B B A about the centre with a dummy at each end, and the
   feedback pair 26 fingers of 6/0.15 um in the same order. The bias
   mirror is 108 fingers of 4/0.5 um in three rows with the reference in
   the middle of the bottom row. The pair keeps the gain stage's height,
   so the input rails meet both stages' gate rows. The TIA's area is
   13264 um2 (12517 before), and ``signoff run signoff/tia.toml -j 2``
   passed with 286 MHz at ss_cold, 66.2 dBohm at ff_hot and ringing of
   0.005 % at most.

8.12 Areas with a k suffix
   Magic writes a merged node's area or perimeter of 1000 or more as, for
   example, ``1.23594k``, and the folding procedure stopped on it after
   the GDS was written, so the build went on without the folded netlist.
   The suffix is read as a power of ten, and the make rule fails on any
   error in Magic's log.

8.13 Sink drains on the vss bus
   With the low-range sinks on fingers of 4/0.5 um their drain stripes
   reached the bias ring's vss bus, and LVS found sink_bias and mid_p on
   vss. The bus is 0.4 um lower.

8.14 N-diffusion too far from a p-tap
   Magic's LU.2 found 51 points of the input stage more than 15 um from a
   p-tap, because its ring alone is too far from the middle of the pair
   and of the feedback pair. Two p-tap strips cross the stage, between the
   mirror and the pair and between the feedback resistors and the loads.
   The mirror moved down 2 um and the loads up 1.5 um to make room.

8.15 Metal1 spacing at two vss links
   A vss link from the second stage's ring to the bias ring met the ring
   beside the end of its contact strip (met1.2), and was dropped because
   that ring reaches the outer ring on metal2. The via of the bias ring's
   link to the outer ring sat 0.04 um from the lowered bus, and was moved
   onto it.

8.16 Degenerated sinks drawn
   The sink mirror is now three diffusions in the bias ring, sink_p, the
   diode and sink_n, with 15, 2 and 15 fingers of 4/0.5 um and one free
   pitch between them, because their sources are no longer one net.
   sink_p has its drains on the even regions and sink_n on the odd ones,
   so the two sinks are mirrored about the diode with a drain at each
   outer end, and one gate bar runs over all three. The three resistors
   stand in a p-tap ring of their own in the free corner left of the bias
   ring, the diode's 0p69 between the two 5p73, and the sources reach
   them on metal2 and metal4 from the edges of the diffusions. The switch
   of the sink leg is four fingers of 2/0.15 um in place of one. The
   outer ring is unchanged and the TIA stays at 13264 um2.
   ``signoff run signoff/tia.toml -j 2`` passed with 286.6 MHz at
   ss_cold, 66.2 dBohm at ff_hot and ringing of 0.005 % at most.

8.17 Diode source on the vdd_sw column
   The first drawing took src_ref from the diode's sources up to metal2
   on a metal3 jog at x = 4.6 um, which lay on the vdd_sw column at
   x = 5.0 um that runs from the supply plate down into the first stage.
   LVS found src_ref and vdd_sw one net, while DRC was clean. src_ref now
   leaves on metal2 at the top of the diffusion, under the gate bar, and
   needs no metal3.

8.18 Supply feedforward drawn
   Rows A and D of the second stage's bias mirror are cut into three gate
   bars each. In row D the middle bar holds the reference diode, now tied
   to its drains in metal1, and the two tail fingers between its halves,
   and the outer bars carry the feedback tail, bridged over the middle on
   metal2. In row A the middle bar is the input pair's tail, which reaches
   row B through a metal3 link, and the end bars are the negative-impedance
   sources, bridged over the top on metal2. ``ib_out`` runs down the
   stage's right edge to a new pin. The four resistor sections stand
   upright at a 1.2 um pitch right of the stage, with the capacitor above
   them under the ``vdd_sw`` plate, and the outer ring moved 10 um to the
   right, which takes the TIA from 13264 to 14413 um2. The first drawing
   had its gate via 0.115 um from the capacitor's last drain stripe
   (met1.2), and the via moved 1 um along the bar. ``signoff run
   signoff/tia.toml -j 2`` then passed, DRC clean with an LVS match, with
   286.8 MHz at ss_cold, 66.16 dBohm at ff_hot and ringing of 0.0035 % at
   most.

8.19 Low-range output drive drawn
   The two pbias sources stand above the feedforward capacitor in an
   n-tap ring of their own on ``vdd_sw``, as two rows of 22 fingers of
   2/0.5 um in two-finger units A B B A, with the second row in the
   opposite order so that drv_p and drv_n share a centroid. Their two
   switches of 8 fingers of 4/0.15 um sit below the rows and reach the
   output columns on metal3 and metal4. The added tail stands below the
   second stage in a p-tap ring, as two rows of 15 fingers of 2/0.5 um
   with its switch of 4 fingers of 4/0.15 um, and reaches the stage's
   feedback tail, now a pin of the stage, on metal4. The outer ring grew
   by 4 um to the right and 2 um at the top, which takes the TIA from
   14413 to 15136 um2. The first ``signoff run signoff/tia.toml -j 2``
   passed, DRC clean with an LVS match, with 294.2 MHz at ss_cold,
   66.16 dBohm at ff_hot and ringing of 0.003 % at most in either range.

9. Real-number model
--------------------

Figures come from ``signoff sim signoff/lomfiberfrontend.toml model``,
with the TIA and the post-amplifier cell extracted. The model steps every
200 ps. The TIA is a second-order section a range, fitted in Zt, f0 and Q
to the whole receiver's AC from 10 MHz to its bandwidth, each
post-amplifier cell is a tanh limit behind one pole, and the offset loop is
an integrator behind its sense filter, clamped at the full scale of Ms and
Mr in each range. The input-referred noise is fitted as a + b f^2 to the
``.noise`` analysis. The bench also runs the decision bench's deck on the
whole chain, which no fit reads, and compares the model's chain bandwidth
and noise at the decision with it.

9.1 Model output stuck at zero
   An ``always @(param)`` block does not run at time zero for variables
   initialised in their declaration, so the coefficients and the noise
   state stayed at zero. They are now computed on the first step.

9.2 Model far too slow
   A 64-bit random generator in a function, an automatic task a step and
   21 file writes a bit made one step cost 73 us at a 10 ps step. The model
   now draws one ``$dist_normal`` sample a step, computes its coefficients
   once, writes once a bit and steps every 200 ps, which costs about
   0.9 ms a bit for the clean and noisy pair.

9.3 Noise fit 14 % high
   The input-referred density rises about as f^1.8, not f^2, and an
   unweighted fit read 274 nA against 241 nA from the transistors. The fit
   is now weighted by the receiver's gain squared and uses the model's own
   discrete noise shape, and reads 238.6 nA against 239.6 nA at tt.

9.4 Sensitivity read optimistic
   At 2.4 uApp the cells limit, which compressed the model's output noise
   to 156 mV against 187 mV from the transistors. The bit records now run
   at 0.6 uApp, where the cells are linear, and the error rate is scaled
   from there. The model's noise then agrees within 3 %.

9.5 Extracted TIA reported as schematic
   The netlist carries a line naming the TIA as the project's extraction
   and a plain one, and the plain one overwrote the first in the source
   printed with each parameter. The extraction's line now wins.

9.6 Sweep above the model's Nyquist frequency
   At a 200 ps step the bandwidth sweep ran to 3 GHz, past 2.5 GHz. It now
   stops at 0.4 over the step.

9.7 Sensitivity short of its stretch target
   The sensitivity is -17.5 to -20.6 dBm over the corners against the
   stretch target of -21.6 dBm. The input-referred density rises about as
   f^2 above 50 MHz, and the output noise runs out to the chain's 410 to
   480 MHz bandwidth, so the noise at the decision refers back to about
   530 nA at tt against 240 nA over 1 kHz to 250 MHz. The target needs
   about 295 nA at the decision. An estimate from the fitted density gives
   about 370 nA with one extra pole at 200 MHz after the TIA and about
   300 nA with two, which still misses at ff_hot and costs eye width at
   ss_cold, so no band limit was added. The target needs a quieter TIA
   input (lower voltage noise against the 4 pF photodiode), which the
   TIA's current already over budget does not allow. The row is a stretch
   row and stays in ``signoff/pending``.

9.8 Model chain wider than the transistors
   The model's chain (TIA and three cells) read 408.7 MHz against
   386.7 MHz from the whole chain on transistors at tt (5.7 %). A cell's
   response in place falls more slowly than one pole above its -3 dB
   point, so a pole read at that point made the cell too wide below it,
   where the chain's band lies, and the TIA's fit up to 1.5 times its
   bandwidth overstated its peaking. Each cell's pole is now fitted by
   least squares up to its own -3 dB point and the TIA up to its
   bandwidth. The chain then reads 4.1 % wide at tt and ss_cold and 3.5 %
   at ff_hot, the TIA's own bandwidth 0.8 to 2.8 %, and the noise at the
   decision 0.03 to 5.1 % off. Most of the remaining chain error is the
   200 ps step, since the same parameters give 391 MHz in closed form.

9.9 Model against a band-limited chain
   The chain is to be shaped to about 175 MHz by an added pole a cell, so
   the model was run at tt on two copies of the receiver that were not
   committed, each with ideal capacitors in the post-amplifier: 450 fF on
   every cell output (172.7 MHz, 252 nA at the decision on transistors),
   and 600 ohm with 150 fF ahead of every cell input (169.8 MHz, 235 nA).
   With the fit of 9.8 the model's chain was 1.8 % and 0.2 % off and its
   noise at the decision 3.5 % low in both. With the earlier fit the
   first copy read 6.8 %. One pole a cell follows both shapes, because a
   cell's own pole and its filter fit one pole up to the cell's -3 dB
   point within a few percent, so the model keeps its structure.

9.10 Low range short of 10 uA
   The low range needs 16.8 uA at tt, 13.6 uA at ss_cold and 20.8 uA at
   ff_hot (PRBS15) against the 10 uA at which it must start, and its error
   rate at 10 uA is 10^-6.1, 10^-7.9 and 10^-4.5. The noise at the
   decision is 2.0, 1.6 and 2.5 uA in the model (2.08, 1.78 and 2.52 uA on
   transistors), from a chain of 186 to 384 MHz. The band-limited copies
   of 9.9 still need 11.8 and 12.2 uA at tt, with 1.2 uA of noise and an
   opening of about 62 % of the swing against 82 % in the high range, so
   the band shaping alone does not reach the row. The high range needs
   4.2, 2.6 and 5.4 uA, with an error rate at 2.07 uA of 10^-4.2, 10^-8.9
   and 10^-2.8.

9.11 TIA pole pair beyond the model's step at ff_hot
   Fitted only up to its bandwidth, the low-noise TIA at ff_hot fitted as
   a pair of Q 0.23 at 2.5 GHz, the model's Nyquist frequency at its
   200 ps step, and the bilinear transform gave an infinite gain. The
   pair is fitted up to 1.5 times the bandwidth again (940 MHz, Q 0.49 at
   ff_hot), and a pair at or above 0.4 over the step now stops the bench.

9.12 Model held against runs it was not fitted on
   The agreement rows of 9.8 rerun the deck whose AC and ``.noise`` the
   fit reads, at the same operating point, so they measure the fit's
   residual. Two runs that no fit reads now stand as rows at every
   corner. The first is the noiseless eye at 0.6 uApp in the high range,
   where the chain is linear, over the first PRBS7 period of the eye
   benches' stimulus, against the model's eye over the same bits. Its
   transient is limited to 100 ps steps, which moved the opening by
   0.05 % against 20 ps at tt and cut the run to a quarter. The second is
   the low range's noise at the decision at 10 uA from the decision
   bench's deck, against the model fitted at 7 uA. The table below gives
   both from ``signoff sim signoff/lomfiberfrontend.toml model --corner
   tt,ss_cold,ff_hot`` with the TIA and the post-amplifier cell
   extracted.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Eye opening, transistors / model, mV
        - Error, %
        - Low-range noise at the decision, transistors / model, nA
        - Error, %
      * - tt
        - 201.3 / 203.8
        - 1.25
        - 606.5 / 591.9
        - 2.40
      * - ss_cold
        - 279.4 / 276.8
        - 0.92
        - 492.3 / 472.4
        - 4.05
      * - ff_hot
        - 134.2 / 142.2
        - 5.92
        - 782.8 / 780.6
        - 0.28

9.13 Low range fitted near its sensitivity
   The low range's AC and ``.noise`` were read at 50 uA, while its
   sensitivity lies at 6 to 9 uA. Both are now read at 7 uA. The
   integrated input-referred noise at tt moved from 599.0 to 591.8 nA,
   and the fit follows it within 0.5 %.

9.14 Shot noise and offset in the sensitivity
   The fixture's photocurrent is noiseless, and the bit records were
   sliced at the eye's centre. The ones now carry the photodiode's shot
   noise, 2 q I at their level over the model chain's noise bandwidth
   (157 to 246 MHz in the high range), while the zeros are dark. The
   threshold is moved by the specification's limit of 15 mV on the output
   offset, referred to the input by the chain's gain (30 to 62 nA in the
   high range and 214 to 385 nA in the low range), toward whichever level
   then gives more errors. Benches share no results under signoff, so the
   model bench cannot read the offset rows' mismatch runs, and the limit
   is the conservative choice. At tt the sensitivity moved from -22.94 to
   -22.77 dBm, and the low range from 5.73 to 6.10 uA together with the
   fit of 9.13. The table below gives the sensitivity rows and the error
   rate at each range's lower end from the same runs as 9.12.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Sensitivity, dBm (uA)
        - log10 BER at 2.07 uA
        - Low-range sensitivity, uA
        - log10 BER at 10 uA
        - Bench time, min
      * - tt
        - -22.77 (1.59)
        - -17.95
        - 6.10
        - -26.5
        - 8.14
      * - ss_cold
        - -22.93 (1.53)
        - -18.91
        - 8.65
        - -14.9
        - 8.39
      * - ff_hot
        - -21.80 (1.98)
        - -12.81
        - 7.31
        - -19.8
        - 8.02

   The bench times were taken on one thread while other simulations
   loaded the host. The bench before these changes took 7.08 min at tt
   under a similar load, and the eye transient accounts for most of the
   difference.

9.15 Fast mode fitted from the transistors
   The model's fast-mode gains stood at their design targets (1 MHz
   crossover, 60 degrees), which no run of the transistors set. The
   model bench's loop deck now also opens the loop between the TIA's
   outputs and the fast transconductor with fast high, as the dc_loop
   bench does, and fits each range's gain from the unity-gain frequency.
   The transistor fast loop keeps more than 90 degrees of margin at some
   corners (92.3 degrees at 2 uA in the high range at tt), which an
   integrator behind one pole cannot show, so its sense pole stays at
   the model's 1.732 MHz and only the gains are fitted. At tt (model
   bench, TIA and post-amplifier extracted, the rest schematic) the fit
   gave 1404 A/(V s) in the high range (503 kHz, against 3628 A/(V s) as
   designed) and 16608 A/(V s) in the low range (874 kHz, against
   24184). With these gains in the sequencer bench's parameters,
   seq_sim still reported 0 failures.

10. Sequencer flow
------------------

Figures come from ``signoff sim signoff/lomfiberfrontend.toml seq_flow``,
the stock flow on sky130hd at 25 MHz with the routed layout timed at each
corner on its own.

10.1 No delay target for synthesis
   The flow reads the clock period out of the SDC with a pattern and took
   the literal variable name, so ABC got no target.
   ``ABC_CLOCK_PERIOD_IN_PS`` is set in ``config.mk``.

10.2 A clean design stopped as untimed
   ``check_setup`` returns 1 when the design is clean, not a count of
   errors, so the first timing script stopped on a clean block. The test
   is inverted.

10.3 Asynchronous inputs untimed
   With only a maximum delay on light_raw and low_range, OpenSTA reported
   missing input delays and two unconstrained endpoints at the
   synchronisers' first flops. A 0 ns input delay anchors the paths, the
   maximum delay of 10 ns stands for the setup check, and the hold check
   is dropped.

10.4 Files written outside build/
   OpenROAD's GUI library, KLayout and Yosys's Liberty cache wrote into
   ``/tmp``, ``$HOME`` and ``TMPDIR``. All three point under
   ``build/seq_flow``.

10.5 Slow corner
   At 1.60 V the kit's cells are slower cold than hot, so the slow corner
   is ss at -40 C (9.26 ns of setup slack against 9.37 ns at 100 C), and
   the fast one ff at -40 C and 1.95 V (0.145 ns of hold slack against
   0.162 ns at 100 C). The kit has no 1.98 V view, and the 0.1 ns hold
   margin covers the difference.

