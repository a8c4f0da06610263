lomfiberfrontend datasheet
==========================

Optical receiver front end for 250 Mb/s NRZ over plastic optical fibre,
SKY130, 1.62 to 1.98 V, -40 to 85 C.

1. Description
--------------

lomfiberfrontend converts the current of a PIN photodiode (0.3 A/W, 4 pF)
into limited differential data for the chip's logic. A static pin selects a
high transimpedance range for weak links (1.5 to 10 uA average
photocurrent) or a low range for bright ones (10 to 150 uA).

The signal path is a pair of shunt-feedback transimpedance amplifiers
(TIA), one on the photodiode and one on a replica capacitor, that share two
modified Cherry-Hooper gain stages with negative-impedance loads and form
one fully differential loop. Three CML cells limit the signal to full
swing. An integrating offset loop senses the post-amplifier's output and
sources the average photocurrent into the TIA inputs, so the slicer sits at
the centre of the eye with no trim. The photodiode's anode returns through
a diode-connected nmos whose 1:1 copy drives a hysteretic light detector,
and a sequencer on the chip's 25 MHz clock debounces the detector, puts the
receiver to sleep in the dark and wakes it on light. A beta multiplier with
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
rx_en          output     to the analog enable
light          output     data valid, high in ACTIVE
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
Average photocurrent, high range          1.5 to 10     uA
Average photocurrent, low range           10 to 150     uA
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
block; *model* is the real-number model with parameters fitted at the same
corner. Noise is an estimate from ``.noise``, because ngspice has no
periodic noise analysis and its devices are silent in transient.

.. characteristics begin

.. characteristics end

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

The bit error rate against the average optical power comes from the
model: its noise-free samples of long PRBS records, with their
intersymbol interference and baseline wander, against the output noise of
its seeded noise source.

.. image:: plot_ber.png

5. Modes and sequencing
-----------------------

The sequencer sets the three states below. The range pin is static for the
analog blocks, and the sequencer watches it.

======  =====  =====  ==================================================
State   rx_en  light  What runs
======  =====  =====  ==================================================
SLEEP   0      0      bias core and light detector, sleep path on ``in``
SETTLE  1      0      everything, offset loop settling
ACTIVE  1      1      everything, data valid
======  =====  =====  ==================================================

The sequencer's timing is set in clocks of 40 ns, as listed below.

==============================================  ======  =======
Event                                           Clocks  Time
==============================================  ======  =======
light_raw high before SLEEP is left             8       0.32 us
SETTLE                                          256     10.24 us
light_raw low before ACTIVE is left             8       0.32 us
light_raw ignored after ACTIVE is entered       64      2.56 us
light_raw ignored after SLEEP is entered        256     10.24 us
light_raw ignored after a reset                 128     5.12 us
==============================================  ======  =======

Both inputs pass a two-flop synchroniser first. At the end of SETTLE,
light_raw is sampled once: high enters ACTIVE, low returns to SLEEP. A
change of low_range in SETTLE or ACTIVE starts SETTLE again, so ``light``
falls while the offset loop takes up the new full scale. Blanking follows
every state change because the change itself disturbs the detector:
entering SETTLE pulls charge from ``pd_bias``, and entering SLEEP lifts the
cathode so the detector reports light for about 3 us. A reset drops
rx_en and disturbs the detector in the same way, so light_raw is ignored
for 128 clocks after it, and the first wake after power-up comes at the
earliest 136 clocks (5.44 us) after the reset is released.

The wake-up below is the link bench at tt: dark, then light at 2 uA average
from 5.5 us. light_raw rises, drops while SETTLE is entered, and the receiver
reports valid data at the end of SETTLE. Section 4 gives the times at each
corner.

.. image:: plot_wakeup.png

6. Layout and area
------------------

The TIA (both halves with their two gain stages, the feedback network, the
RF_low switch, the replica capacitor and the supply header) and the
post-amplifier cell are drawn by Magic scripts, with the input pairs and
the two RF_high in common-centroid with dummies and a guard ring round
each cell. The table below is generated by ``make results`` from the last
run of each cell's own configuration.

.. layout begin

.. layout end

.. image:: tia_layout.png

.. image:: postamp_cell_layout.png

7. Verification status
----------------------

.. status begin

.. status end
