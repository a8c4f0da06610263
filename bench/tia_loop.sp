tia_loop : TIA differential loop gain in both ranges
* ----------------------------------------------------------------------------
* tia_loop.sp : TIA differential loop gain and phase margin
* ----------------------------------------------------------------------------

* The loop is opened from port measurements at the DC operating point. A
* differential test current at in/in_rep and then at outp/outn gives the
* two-port Y matrix of the closed TIA. Its reciprocal part is the feedback
* network (RF_high, CF, RF_low and switch), Y12 = -Yf, and the rest of Y21 is
* the forward transconductance, so
*   T = Gm*Yf / (Yin*Yout + Yf*(Yin + Yout))
* with Yin = Y11 + Y12, Yout = Y22 + Y12, Gm = Y21 - Y12. This equals a
* double-injection break at the RF ends for a unilateral amplifier, keeps DC
* closed, and needs no node inside the cell.

.include ../cells/postamp.spice
.include lib/photodiode.spice
.include lib/receiver_open.spice

* ============================================================================
* Supplies, controls and light
* ============================================================================
* The receiver runs at its DC point in the dark with the offset loop
* closed, whose crossover lies far below the TIA's.

vdd       vdd        0          {vdd}
ven       rx_en      0          {vdd}
vrange    low_range  0          0
vsense_p  sense_p    outp       0
vsense_n  sense_n    outn       0

xpd       in         pd_bias    jk    ja    photodiode
iph       jk         ja         0

* ============================================================================
* Test currents
* ============================================================================

itest_in  in_rep     in         dc 0 ac 1
itest_out tia_n      tia_p      dc 0 ac 0

.control

* ============================================================================
* Port measurements, both ranges
* ============================================================================

op
set supply = $&v(vdd)

* high range: plots ac1 (input port) and ac2 (output port)
ac dec 50 1meg 20g
alter itest_in acmag = 0
alter itest_out acmag = 1
ac dec 50 1meg 20g

* low range: plots ac3 and ac4
alter vrange dc = $supply
alter itest_in acmag = 1
alter itest_out acmag = 0
ac dec 50 1meg 20g
alter itest_in acmag = 0
alter itest_out acmag = 1
ac dec 50 1meg 20g

* ============================================================================
* Loop gain
* ============================================================================

let z11  = ac1.v(in)-ac1.v(in_rep)
let z21  = ac1.v(tia_p)-ac1.v(tia_n)
let z12  = ac2.v(in)-ac2.v(in_rep)
let z22  = ac2.v(tia_p)-ac2.v(tia_n)
let det  = z11*z22-z12*z21
let yf   = z12/det
let yin  = (z22-z12)/det
let yout = (z11-z12)/det
let gm   = (z12-z21)/det
let loop_high = gm*yf/(yin*yout+yf*(yin+yout))

let z11  = ac3.v(in)-ac3.v(in_rep)
let z21  = ac3.v(tia_p)-ac3.v(tia_n)
let z12  = ac4.v(in)-ac4.v(in_rep)
let z22  = ac4.v(tia_p)-ac4.v(tia_n)
let det  = z11*z22-z12*z21
let yf   = z12/det
let yin  = (z22-z12)/det
let yout = (z11-z12)/det
let gm   = (z12-z21)/det
let loop_low = gm*yf/(yin*yout+yf*(yin+yout))

let mag_high   = db(loop_high)
let phase_high = 180/pi*cph(loop_high)
let mag_low    = db(loop_low)
let phase_low  = 180/pi*cph(loop_low)

meas ac loop_high_db   find mag_high at=1meg
meas ac fc_high_hz     when mag_high=0 fall=1
meas ac phase_high_deg find phase_high when mag_high=0 fall=1
meas ac loop_low_db    find mag_low at=1meg
meas ac fc_low_hz      when mag_low=0 fall=1
meas ac phase_low_deg  find phase_low when mag_low=0 fall=1

let pm_high_deg = 180 + phase_high_deg
let pm_low_deg  = 180 + phase_low_deg
let fc_high_mhz = fc_high_hz/1e6
let fc_low_mhz  = fc_low_hz/1e6
echo "pm_high_deg = $&pm_high_deg"
echo "pm_low_deg = $&pm_low_deg"
echo "fc_high_mhz = $&fc_high_mhz"
echo "fc_low_mhz = $&fc_low_mhz"

.endc
.end
