lomfiberfrontend datasheet
==========================

Optical receiver front end for 250 Mb/s NRZ over plastic optical fibre,
SKY130, 1.62 to 1.98 V, -40 to 85 C.

1. Description
--------------

lomfiberfrontend converts the current of a PIN photodiode (0.3 A/W, 4 pF)
into limited differential data for the chip's logic. A static pin selects a
high transimpedance range for weak links or a low range for bright ones.
Each range reaches from its sensitivity, the average photocurrent at which
the bit error rate falls to 1e-12, to its overload: the high range from
2.03 uA (-21.70 dBm, the worst corner) to 20 uA, and the low range from
8.9 uA to 150 uA, so the two overlap by more than a factor of two.

The signal path is a pair of shunt-feedback transimpedance amplifiers
(TIA), one on the photodiode and one on a replica capacitor, that share two
modified Cherry-Hooper gain stages with negative-impedance loads and form
one fully differential loop. The first stage is a low-noise one, with a
wide input pair at twice the second stage's current. Three CML cells limit
the signal to full swing, and a MIM capacitor across each cell's outputs
sets, with its load resistors, one pole a cell, so the small-signal chain
is shaped for 250 Mb/s with a third-order roll-off that follows the
passive corners. In the low range the second stage gets an extra output
drive, so the TIA stays linear beyond the top of the range. An integrating
offset loop senses the post-amplifier's output and sources the average
photocurrent into the TIA inputs, so the slicer sits at the centre of the
eye with no trim. After a wake its fast transconductor centres the TIA's
outputs before data are reported, and a rescue comparator
on the TIA inputs brings it back from either rail. The photodiode's anode
returns through a diode-connected nmos whose 1:1 copy drives a hysteretic
light detector, and a sequencer on the chip's 25 MHz clock debounces the
detector, puts the receiver to sleep in the dark, wakes it on light and,
in burst mode, keeps it awake between bursts. A beta multiplier with
start-up biases every block.

The block diagram below shows the signal path and the control loop.

::

                    vdd: Ms, Mr <---- C_int <---- OTA <---- RC sense -------------+
                          |   |                                                   |
    photodiode cathode    v   v           tia                      postamp        |
    --> in ---------------+---|--[RF]--+  +----------------------+  +-----------+  |
                              |        +--| signal half          |  |           |  |
                              |           |  stage 1 -> stage 2  |=>| 3 cells   |==+==> outp, outn
    in_rep -------------------+--[RF]--+--| replica half (4.2 pF)|  |           |
                                          +----------------------+  +-----------+

    photodiode anode --> pd_bias --> nmos diode (MIM bypass) --> 1:1 copy --> res_high_po --> comparator
                                                                                                |
    bias (beta multiplier) feeds every block             rx_en <-- sequencer <-- light_raw -----+
                                                                      |--> light

2. Pins
-------

The analog top level ``lomfiberfrontend`` has the pins below.

=============  =========  ===========================================================
Pin            Direction  Function
=============  =========  ===========================================================
vdd            supply     1.62 to 1.98 V
vss            supply     ground
in             input      photodiode cathode
pd_bias        input      photodiode anode return, light detector input
outp, outn     output     limited differential data, 50 fF load each
low_range      input      static range select, high selects the low transimpedance
rx_en          input      enable from the sequencer, low puts the receiver to sleep
fast           input      fast acquisition of the offset loop, from the sequencer
light_raw      output     light detector output, CMOS levels
=============  =========  ===========================================================

The sequencer ``sequencer`` is synthesised into the chip's logic and has
the ports below.

=============  =========  ===========================================================
Port           Direction  Function
=============  =========  ===========================================================
clk            input      25 MHz clock
rst_n          input      asynchronous reset, active low, to SLEEP
light_raw      input      from the light detector, synchronised by two flops
low_range      input      range select, synchronised by two flops
burst          input      static burst-mode select, synchronised by two flops
rx_en          output     to the analog enable
fast           output     to the offset loop, high in the first part of SETTLE
light          output     light present and acquisition done, high in ACTIVE
=============  =========  ===========================================================

3. Operating conditions
-----------------------

The receiver is specified over the conditions below. Figures in section 4
are given at three corners: tt (typical, 1.80 V, 27 C), ss_cold (slow,
1.62 V, -40 C, high resistance and capacitance) and ff_hot (fast, 1.98 V,
85 C, low resistance and capacitance).

========================================  ============  =======
Condition                                 Range         Unit
========================================  ============  =======
Supply voltage                            1.62 to 1.98  V
Junction temperature                      -40 to 85     C
Data rate, NRZ                            250           Mb/s
Photodiode responsivity                   0.3           A/W
Photodiode capacitance                    4             pF
Average photocurrent, high range          2.03 to 20    uA
Average photocurrent, low range           8.9 to 150    uA
Output load, each side                    50            fF
Clock                                     25            MHz
========================================  ============  =======

4. Electrical characteristics
-----------------------------

The table below is generated by ``make results`` from the run folder of
one ``signoff run`` of the receiver configuration, named in its first line.
Min and max are the least and greatest of the three corners, and typ is
tt. A figure that is run at tt alone has no min or max. The source column
says what was simulated: *extracted core* means that the TIA and the
post-amplifier cells are Magic's extraction of their drawn layout
(capacitance only) and that the bias, offset loop and light detector are
schematics with estimated wire loads; *extracted cell* is the
post-amplifier cell alone, extracted and fed from the schematic bias
block; *schematic* is every block from its schematic, as the
specification states the residual offset over mismatch; *model* is the
real-number model with parameters fitted at the same corner. Noise is an estimate from ``.noise``, because ngspice has no
periodic noise analysis and its devices are silent in transient.

.. characteristics begin: generated by scripts/datasheet.tcl

Figures from signoff run signoff/lomfiberfrontend.toml at commit 51b50d1.

.. list-table::
   :header-rows: 1
   :widths: 26 30 8 8 8 7 13

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - **Signal path**
     -
     -
     -
     -
     -
     -
   * - Transimpedance, high range
     - 10 MHz, 4 pF photodiode
     - 66.1
     - 67.4
     - 68.4
     - dBohm
     - extracted core
   * - -3 dB bandwidth, high range
     - 4 pF photodiode
     - 319
     - 524
     - 618
     - MHz
     - extracted core
   * - Transimpedance, low range
     - 10 MHz, 4 pF photodiode
     - 51.1
     - 52.3
     - 52.7
     - dBohm
     - extracted core
   * - -3 dB bandwidth, low range
     - 4 pF photodiode
     - 475
     - 730
     - 856
     - MHz
     - extracted core
   * - Input-referred noise
     - 1 kHz to 250 MHz, high range, 2 uA, referred from outp - outn
     - 160.1
     - 165.6
     - 176.8
     - nA
     - extracted core
   * - Input-referred noise
     - as above, 1.62 V
     - 160.1
     - 173.2
     - 190.8
     - nA
     - extracted core
   * - Chain bandwidth, high range
     - TIA and post-amplifier, 2 uA
     - 138
     - 173
     - 204
     - MHz
     - extracted core
   * - Chain bandwidth, low range
     - TIA and post-amplifier, 10 uA
     - 163
     - 206
     - 241
     - MHz
     - extracted core
   * - Noise at the decision
     - high range, 2 uA, to 10 GHz
     - 123
     - 177
     - 236
     - nA
     - extracted core
   * - Noise at the decision
     - low range, 10 uA, to 10 GHz
     - 549
     - 709
     - 906
     - nA
     - extracted core
   * - TIA loop phase margin
     - high range
     - 66.9
     - 67.6
     - 74.6
     - deg
     - extracted core
   * - TIA loop phase margin
     - low range
     - 55.8
     - 56.6
     - 69.6
     - deg
     - extracted core
   * - Post-amplifier cell gain
     - lowest of three, loaded
     - 13.85
     - 14.53
     - 15.25
     - dB
     - extracted cell
   * - Post-amplifier cell gain
     - as above, 1.62 V
     - 13.31
     - 14.22
     - 15.25
     - dB
     - extracted cell
   * - Eye height, high range
     - 4 uApp PRBS7, 250 Mb/s
     - 856
     - 1194
     - 1375
     - mV
     - extracted core
   * - Eye width, high range
     - 4 uApp PRBS7, 250 Mb/s
     - 0.98
     - 0.98
     - 1.00
     - UI
     - extracted core
   * - Eye height, high range
     - 40 uApp PRBS7, 250 Mb/s
     - 1648
     - 1765
     - 1886
     - mV
     - extracted core
   * - Eye width, high range
     - 40 uApp PRBS7, 250 Mb/s
     - 0.98
     - 1.00
     - 1.00
     - UI
     - extracted core
   * - Eye height, low range
     - 100 uApp PRBS7, 250 Mb/s
     - 1625
     - 1740
     - 1852
     - mV
     - extracted core
   * - Eye width, low range
     - 100 uApp PRBS7, 250 Mb/s
     - 0.98
     - 1.00
     - 1.00
     - UI
     - extracted core
   * - Residual output offset
     - nominal devices, dark
     - -1.19
     - 0.06
     - 0.06
     - mV
     - extracted core
   * - Residual output offset
     - schematic mismatch, dark, rx_en high, mean and 3 sigma, 30 samples
     - -7.49
     - 
     - 6.59
     - mV
     - schematic
   * - Residual output offset
     - as above, TIA and post-amplifier extracted
     - -7.45
     - 
     - 6.67
     - mV
     - extracted core
   * - Supply sensitivity
     - high range, 2 uA, worst of 100 kHz to 100 MHz
     - 4.1
     - 4.1
     - 14.7
     - uA/V
     - extracted core
   * - **Offset loop**
     -
     -
     -
     -
     -
     -
   * - Loop crossover
     - dark
     - 154
     - 162
     - 165
     - kHz
     - extracted core
   * - Loop crossover
     - 10 uA, high range
     - 219
     - 234
     - 249
     - kHz
     - extracted core
   * - Loop crossover
     - 150 uA, low range
     - 159
     - 353
     - 374
     - kHz
     - extracted core
   * - Loop phase margin
     - three points, also at 1.98 V
     - 66.3
     - 71.5
     - 75.6
     - deg
     - extracted core
   * - Fast-mode crossover
     - dark and top of each range
     - 458
     - 1202
     - 1529
     - kHz
     - extracted core
   * - Fast-mode phase margin
     - dark and top of each range
     - 79.8
     - 88.8
     - 104.6
     - deg
     - extracted core
   * - Settling time
     - from sleep and across light steps
     - 1.95
     - 2.38
     - 2.96
     - us
     - extracted core
   * - Settling time
     - after a range change, 10 uA
     - 1.93
     - 2.07
     - 2.96
     - us
     - extracted core
   * - Recovery from a railed start
     - either rail or the hold, 0 to 150 uA, also at 1.98 V
     - 2.74
     - 3.95
     - 5.78
     - us
     - extracted core
   * - Offset after a railed start
     - as above
     - -1.23
     - 
     - 0.52
     - mV
     - extracted core
   * - **Supply and bias**
     -
     -
     -
     -
     -
     -
   * - Active power
     - rx_en high, dark
     - 
     - 18.04
     - 
     - mW
     - extracted core
   * - Sleep current
     - rx_en low, dark
     - 
     - 14.08
     - 
     - uA
     - extracted core
   * - Bias reference current
     - after 1 us and 1 ms supply ramps
     - 1.40
     - 2.01
     - 2.72
     - uA
     - schematic
   * - Bias settling time
     - 1 us supply ramp
     - 0.79
     - 1.04
     - 1.37
     - us
     - schematic
   * - **Light detector**
     -
     -
     -
     -
     -
     -
   * - Assert threshold
     - average photocurrent
     - 0.591
     - 0.796
     - 0.969
     - uA
     - schematic
   * - Release threshold
     - average photocurrent
     - 0.413
     - 0.549
     - 0.647
     - uA
     - schematic
   * - Release after a loud burst
     - 20 uA average, rx_en high
     - 0.74
     - 0.92
     - 1.24
     - us
     - schematic
   * - Assert after a 2 us gap
     - 2 uA average, rx_en high
     - 0.38
     - 0.42
     - 0.44
     - us
     - schematic
   * - **Wake-up**
     -
     -
     -
     -
     -
     -
   * - light_raw after light
     - 2 uA average, high range
     - 1.10
     - 1.21
     - 1.23
     - us
     - extracted core
   * - rx_en after light
     - as above
     - 1.47
     - 1.59
     - 1.63
     - us
     - extracted core
   * - light after light
     - as above
     - 3.39
     - 3.51
     - 3.55
     - us
     - extracted core
   * - Bits received after light
     - one PRBS7 period
     - 127
     - 127
     - 127
     - bits
     - extracted core
   * - Eye width after light
     - first PRBS7 period, 4 uApp
     - 0.94
     - 0.97
     - 0.97
     - UI
     - extracted core
   * - Eye height after light
     - as above
     - 845
     - 1191
     - 1363
     - mV
     - extracted core
   * - light after light
     - 40 uApp, and 20 and 300 uApp in the low range
     - 2.67
     - 2.71
     - 2.79
     - us
     - extracted core
   * - Bits received after light
     - as above
     - 127
     - 127
     - 127
     - bits
     - extracted core
   * - Eye width after light
     - as above
     - 0.95
     - 0.97
     - 0.97
     - UI
     - extracted core
   * - Eye height after light
     - as above
     - 734
     - 1061
     - 1268
     - mV
     - extracted core
   * - **Burst mode**
     -
     -
     -
     -
     -
     -
   * - light after a burst's start
     - first burst, from sleep, 40 uApp
     - 2.55
     - 2.59
     - 2.67
     - us
     - extracted core
   * - light after a burst's start
     - later bursts, 2 us gaps, 4 and 40 uApp
     - 2.71
     - 2.75
     - 2.83
     - us
     - extracted core
   * - Bit errors after light
     - three bursts, one PRBS7 period each
     - 0
     - 0
     - 0
     - -
     - extracted core
   * - light_raw after a reset
     - awake in the dark, blank 5.12 us
     - 0.00
     - 2.65
     - 3.11
     - us
     - extracted core
   * - Wake-ups after that reset
     - dark
     - 0
     - 0
     - 0
     - -
     - extracted core
   * - **Model**
     -
     -
     -
     -
     -
     -
   * - TIA bandwidth, transistors
     - high range, the model bench's AC
     - 319
     - 524
     - 618
     - MHz
     - extracted core
   * - TIA bandwidth, model
     - high range, sine sweep
     - 326
     - 533
     - 625
     - MHz
     - model
   * - Model bandwidth error
     - against the transistors
     - 1.2
     - 1.7
     - 2.2
     - %
     - model
   * - Chain bandwidth, transistors
     - high range, 2 uA, whole-chain AC
     - 138
     - 173
     - 204
     - MHz
     - extracted core
   * - Chain bandwidth, model
     - high range, sine sweep
     - 139
     - 177
     - 218
     - MHz
     - model
   * - Model chain bandwidth error
     - against the transistors
     - 0.4
     - 2.5
     - 7.0
     - %
     - model
   * - Noise at the decision, transistors
     - high range, 2 uA, referred by the chain at 10 MHz
     - 123
     - 177
     - 236
     - nA
     - extracted core
   * - Noise at the decision, model
     - as above, sigma of a PRBS record
     - 118
     - 173
     - 238
     - nA
     - model
   * - Model noise error
     - against the transistors
     - 0.6
     - 2.2
     - 4.3
     - %
     - model
   * - Model eye error
     - 0.6 uApp, linear chain, no fit reads it
     - 0.3
     - 1.4
     - 5.9
     - %
     - model
   * - Model noise error, low range
     - 10 uA, no fit reads it
     - 1.7
     - 4.3
     - 5.8
     - %
     - model
   * - Model eye height
     - 4 uApp PRBS7, no noise
     - 876
     - 1148
     - 1308
     - mV
     - model
   * - Model eye width
     - 4 uApp PRBS7, no noise
     - 0.97
     - 0.98
     - 1.00
     - UI
     - model
   * - Sensitivity, high range
     - BER 1e-12, full extinction, PRBS7 and PRBS15
     - -22.8
     - -22.7
     - -21.7
     - dBm
     - model
   * - Sensitivity, low range
     - BER 1e-12, full extinction, PRBS15, average photocurrent
     - 7.0
     - 7.4
     - 8.9
     - uA
     - model
   * - Bit error rate, high range
     - 2.07 uA average (-21.6 dBm), log10
     - -18.3
     - -17.5
     - -12.4
     - -
     - model
   * - Bit error rate, low range
     - 10 uA average, log10
     - -20.2
     - -18.9
     - -14.3
     - -
     - model
   * - **Sequencer**
     -
     -
     -
     -
     -
     -
   * - Testbench failures
     - around the model
     - 
     - 0
     - 
     - -
     - RTL, Icarus
   * - Unknown outputs after reset
     - 
     - 
     - 0
     - 
     - -
     - RTL, Icarus
   * - Route violations
     - sky130hd, 25 MHz
     - 
     - 0
     - 
     - -
     - routed layout
   * - Setup slack
     - slow and fast corners, 5 % derate
     - 
     - 9.25
     - 
     - ns
     - routed layout
   * - Hold slack
     - slow and fast corners, 5 % derate
     - 
     - 0.16
     - 
     - ns
     - routed layout

.. characteristics end

The residual offset is measured in the dark with rx_en high. At 150 uA in
the low range at ss_cold the offset loop's sources run out of headroom on
some mismatch samples, and the residual offset is then not held.

The transimpedance below comes from the model bench's own AC analysis of
the whole receiver (transistors, extracted core) at each corner.

.. image:: plot_zt.png

The input-referred noise density is the ``.noise`` analysis of the same
bench in the high range, with the model's fit of a white part and a part
that rises with frequency.

.. image:: plot_noise.png

The eyes below are the eye benches' records at the corner with the
smallest eye height in each range, two PRBS7 periods from the loop's
operating point.

.. image:: plot_eye_high.png

.. image:: plot_eye_low.png

The eye benches and the link bench are noiseless, because ngspice's
devices make no noise in a transient, so their eyes and received bits show
function and intersymbol interference, not the error rate. The error rate
comes from the model: its noise-free samples of long PRBS records, with
their intersymbol interference and baseline wander, against the output
noise of its seeded noise source, whose density is fitted to the
``.noise`` analysis of the whole receiver. The curves give the high
range's worse of PRBS7 and PRBS15 (solid) and the low range's PRBS15
(dashed) at each corner. Dotted lines mark each range's lower end, 2.07 uA
(-21.6 dBm) in the high range and 10 uA (-14.8 dBm) in the low range.

.. image:: plot_ber.png

The supply sensitivity below is a small signal on vdd referred to the
input by the chain's transimpedance, with 2 uA in the high range. Ripple
reaches the data only where it moves ``in`` and ``in_rep`` unequally, and
above about 40 MHz the input common mode acts on the difference between
the photodiode's capacitance and the replica MIM, which follows the
capacitor corner.

.. image:: plot_supply.png

5. Modes and sequencing
-----------------------

The sequencer sets the four states below. The range pin and the burst pin
are static for the analog blocks, and the sequencer watches both.

======  =====  =====  =====  ===================================================
State   rx_en  fast   light  What runs
======  =====  =====  =====  ===================================================
SLEEP   0      0      0      bias core and light detector, sleep path on ``in``
SETTLE  1      1, 0   0      everything, offset loop acquiring, fast and then slow
ACTIVE  1      0      1      everything, data out
GAP     1      0      0      everything, burst mode only, between bursts
======  =====  =====  =====  ===================================================

The sequencer's timing is set in clocks of 40 ns, as listed below.

===============================================  ======  ========
Event                                            Clocks  Time
===============================================  ======  ========
light_raw high before SLEEP or GAP is left       8       0.32 us
fast high from the start of SETTLE               38      1.52 us
SETTLE, shortest                                 48      1.92 us
SETTLE, longest without light_raw                256     10.24 us
light_raw low before ACTIVE is left              8       0.32 us
light_raw ignored in ACTIVE after the wake       64      2.56 us
light_raw ignored after SLEEP is entered         256     10.24 us
light_raw ignored after a reset                  128     5.12 us
GAP held before SLEEP, burst mode                1000    40 us
===============================================  ======  ========

Both inputs pass a two-flop synchroniser first. SETTLE starts with the
offset loop in its fast mode, which centres the TIA's outputs, and ends
it 10 clocks before SETTLE's shortest end, so the slow
loop takes over before data are reported. SETTLE then enters ACTIVE on the
first synchronised light_raw, because the wake pulls charge from
``pd_bias`` and the detector can drop light_raw for up to about 2 us at
weak light. Without light_raw for 256 clocks, SETTLE gives up. A change of
low_range in SETTLE or ACTIVE starts SETTLE again, so ``light`` falls
while the offset loop takes up the new full scale.

Blanking covers the detector's disturbance by rx_en's edges. Entering SLEEP
lifts the cathode so the detector reports light for about 3 us, and a
reset drops rx_en in the same way, so light_raw is ignored for 128 clocks
after it and the first wake after power-up comes at the earliest 136
clocks (5.44 us) after the reset is released. The blank in ACTIVE counts
from the wake and not from ACTIVE's own entry, so a short burst's end is
seen. The reset bench runs the reset case on transistors with the
sequencer in d_cosim at every corner: a reset while awake in the dark,
after which the receiver does not wake.

The detector asserts at about 0.8 uA average photocurrent, below the
sensitivity of either range, so that a link too weak to receive still
wakes the receiver. ``light`` therefore means that light is present and
the fast acquisition has centred the TIA's outputs. The post-amplifier's
own offset is left to the slow loop, which removes it over the
microseconds after light, so on a mismatched part the first data after
light can sit off centre. Below the range's sensitivity the
data arrive with an error rate above 1e-12, which the model's curves in
section 4 give.

Burst mode is selected by the sequencer's ``burst`` input. At the end of
light the sequencer then enters GAP rather than SLEEP and keeps the
receiver awake, so the offset loop holds its state and the next burst
needs no wake-up. Light in GAP starts SETTLE again, with the fast
acquisition, and 1000 clocks of dark return the receiver to SLEEP. The
light detector's awake standing current releases light_raw within 1.3 us
of the end of a burst, so gaps of 2 us are seen. The burst bench
wakes the receiver on a loud burst (40 uApp) and then receives a soft
(4 uApp) and a loud burst, each after a 2 us gap. Section 4 gives its
figures at each corner.

The wake-up below is the link bench at tt: dark, then light at 2 uA average
from 5.5 us. light_raw rises, drops while SETTLE is entered, and the receiver
reports centred data at the first light_raw after SETTLE's shortest end.
Section 4 gives the times at each corner.

.. image:: plot_wakeup.png

6. Layout and area
------------------

The TIA (both halves with their two gain stages, the feedback network, the
RF_low switch, the low-range output drive, the replica capacitor and the
supply header) and the post-amplifier cell are drawn by Magic scripts, with the input pairs and
the two RF_high in common-centroid with dummies and a guard ring round
each cell. The table below is generated by ``make results`` from the last
run of each cell's own configuration.

.. layout begin: generated by scripts/datasheet.tcl

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Cell
     - Verdict of its own configuration
     - Area (um2)
   * - tia
     - SIGNOFF PASS
     - 15136
   * - postamp_cell
     - SIGNOFF PASS
     - 728

.. layout end

.. image:: tia_layout.png

.. image:: postamp_cell_layout.png

7. Verification status
----------------------

The receiver is signed off by ``signoff run`` on each of its three
configurations: the receiver's, which holds every row of the
specification and the project's own rows at the three corners, with
30 fixed-seed mismatch samples where matching matters, and one for each
drawn cell, which adds DRC, LVS and the cell's own row. Each run also
plants the project's faults in a copy and must see each caught: a start-up
leg left out of the bias, the low-range source copies left open in the
offset loop and the rescue comparator's inputs swapped (circuits), the
TIA's bias branch copied twice (a circuit fault that also moves the
model's bandwidth and sensitivity), the band-limit capacitors left out of
the post-amplifier cell (a circuit and layout fault that the noise at the
decision catches), the post-amplifier pair's drains swapped (layout), and
a debounce one clock short and ``fast`` decided one clock late
(sequencer). The swapped rescue inputs are no longer caught: since the
TIA's low range got its output drive, the loop recovers from either rail
without the rescue at every level it can source, so that fault stands
open in ``signoff/pending``.

.. status begin: generated by scripts/datasheet.tcl

The last run of the receiver configuration ended SIGNOFF OPEN. The items below stay open, each with its reason.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Reason
   * - ``budget:chain_bandwidth``
     - 138 MHz at ss_cold against 150 to 250 MHz (173 at tt, 204 at ff_hot; decision bench, TIA and post-amplifier cell extracted); the band-limit poles follow the passive corners as planned and the TIA is narrowest at ss_cold, so the chain spans 1.47 times over the corners, and a wider ss_cold takes ff_hot past the decision row (design notes, 1.6)
   * - ``budget:decision_noise``
     - 236 nA at ff_hot against the 220 nA target (177 at tt, 123 at ss_cold; decision bench, TIA and post-amplifier cell extracted), within the project row's 260 nA
   * - ``budget:sensitivity``
     - -21.70 dBm at ff_hot against the -22.6 dBm target (-22.71 at tt, -22.85 at ss_cold; model bench, PRBS15, with the photodiode's shot noise and 15 mV of output offset), within the stretch row's -21.6 dBm; ff_hot has the most noise at the decision for its band (design notes, 1.6 and 9.14)
   * - ``lomfiberfrontend:spec:supply_rejection``
     - 14.71 / 13.78 uA/V at ss_cold / ff_hot against 10 (4.06 at tt), worst at 100 MHz, after three recorded attempts; the input common mode acts on the capacitance that differs between in and in_rep, and the replica MIM follows the capacitor corner while the photodiode does not (design notes, 2.40, 6.15, 6.16 and 6.19)
   * - ``lomfiberfrontend:faults:offset_rescue_inputs_swapped``
     - the swapped rescue comparator no longer fails offset_rail_settle: since the TIA's low-range output drive, the loop recovers from either rail without the rescue at 0, 20 and 150 uA at every corner and at 1.98 V, and at 250 uA in the low range the design and the fault behave alike, so no row shows what the rescue does (design notes, 5.18)

.. status end
