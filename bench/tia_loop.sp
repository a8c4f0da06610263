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

.include lib/photodiode.spice

.param i0 = 5u

* ============================================================================
* Supplies and controls
* ============================================================================

vdd       vdd        0          {vdd}
vaux      aux        0          {vdd}
ven       rx_en      0          {vdd}
vrange    low_range  0          0
ibias     aux        ib         20u

* ============================================================================
* Photodiode, anode node and offset-loop currents
* ============================================================================

xpd       in         pd_bias    jk    ja    photodiode
iph       jk         ja         0

vanode    anode_src  0          0.5
ranode    anode_src  pd_bias    5k
canode    pd_bias    0          20p

isig      aux        in         {i0}
irep      aux        in_rep     {i0}

* ============================================================================
* Device under test, load and test currents
* ============================================================================

xtia      vdd  0  in  in_rep  pd_bias  outp  outn  low_range  rx_en  ib  tia

* first post-amplifier cell input, estimated
cload_p   outp       0          30f
cload_n   outn       0          30f

itest_in  in_rep     in         dc 0 ac 1
itest_out outn       outp       dc 0 ac 0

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
let z21  = ac1.v(outp)-ac1.v(outn)
let z12  = ac2.v(in)-ac2.v(in_rep)
let z22  = ac2.v(outp)-ac2.v(outn)
let det  = z11*z22-z12*z21
let yf   = z12/det
let yin  = (z22-z12)/det
let yout = (z11-z12)/det
let gm   = (z12-z21)/det
let loop_high = gm*yf/(yin*yout+yf*(yin+yout))

let z11  = ac3.v(in)-ac3.v(in_rep)
let z21  = ac3.v(outp)-ac3.v(outn)
let z12  = ac4.v(in)-ac4.v(in_rep)
let z22  = ac4.v(outp)-ac4.v(outn)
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
