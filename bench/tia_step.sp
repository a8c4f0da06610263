tia_step : TIA alone, small differential current step at the input
* ----------------------------------------------------------------------------
* tia_step.sp : step response of the TIA, overshoot and late ringing
* ----------------------------------------------------------------------------

.include ../cells/bias.spice
.include lib/photodiode.spice

.param iavg   = 2u
.param i0     = 5u
.param step   = 1u

* ============================================================================
* Supplies and controls
* ============================================================================
* The bias block runs from its own supply, so that i(vdd) is the TIA's
* alone. Its other outputs end in their blocks' reference diodes.

vdd       vdd        0          {vdd}
vaux      aux        0          {vdd}
ven       rx_en      0          {vdd}
vrange    low_range  0          0

xbias     aux  0  rx_en  ib  ib_post  ib_loop  ib_det  bias
xlp       ib_post    ib_post    0     0     sky130_fd_pr__nfet_01v8  w=1  l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58  m=3
xll       ib_loop    ib_loop    0     0     sky130_fd_pr__nfet_01v8  w=2  l=4    ad=0.58  as=0.58  pd=4.58  ps=4.58  m=20
xld       ib_det     ib_det     0     0     sky130_fd_pr__nfet_01v8  w=8  l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58

* ============================================================================
* Photodiode, its anode node and the settled offset loop
* ============================================================================

xpd       in         pd_bias    jk    ja    photodiode
iph       jk         ja         {iavg}

vanode    anode_src  0          0.5
ranode    anode_src  pd_bias    5k
canode    pd_bias    0          20p

isig      aux        in         {iavg + i0}
irep      aux        in_rep     {i0}

* The step is drawn from in and returned into in_rep, half and half, so the
* common mode and the slow anode node stay still and only the differential
* loop answers. It is small against the range (about 2 mV at the outputs),
* and its 0.1 ns edge is faster than the loop, so it excites every pole.
istep_p   in         0          pwl(0 0 5n 0 5.1n {step / 2})
istep_n   0          in_rep     pwl(0 0 5n 0 5.1n {step / 2})

* ============================================================================
* Device under test and its load
* ============================================================================

xtia      vdd  0  in  in_rep  pd_bias  outp  outn  low_range  rx_en  ib  tia

* first post-amplifier cell input, estimated
cload_p   outp       0          30f
cload_n   outn       0          30f

.control

* ============================================================================
* Step, high range
* ============================================================================

op
set supply = $&v(vdd)
tran 20p 30n
let out = v(outp) - v(outn)
meas tran base   avg out from=3n to=5n
meas tran final  avg out from=25n to=30n
meas tran peak   max out from=5n to=25n
let height = final - base
let error  = abs(out - final) / abs(height)
meas tran late   max error from=15n to=30n
meas tran settle when error=0.01 cross=last
let overshoot_pct = (peak - final) / height * 100
let ring_late_pct = late * 100
let settle_ns     = (settle - 5n) * 1e9
let step_mv       = height * 1e3
echo "overshoot_pct = $&overshoot_pct"
echo "ring_late_pct = $&ring_late_pct"
echo "settle_ns = $&settle_ns"
echo "step_mv = $&step_mv"

* ============================================================================
* Step, low range
* ============================================================================

alterparam iavg = 50u
alterparam step = 10u
reset
alter vrange dc = $supply
tran 20p 30n
let out = v(outp) - v(outn)
meas tran base   avg out from=3n to=5n
meas tran final  avg out from=25n to=30n
meas tran peak   max out from=5n to=25n
let height = final - base
let error  = abs(out - final) / abs(height)
meas tran late   max error from=15n to=30n
meas tran settle when error=0.01 cross=last
let overshoot_low_pct = (peak - final) / height * 100
let ring_late_low_pct = late * 100
let settle_low_ns     = (settle - 5n) * 1e9
let step_low_mv       = height * 1e3
echo "overshoot_low_pct = $&overshoot_low_pct"
echo "ring_late_low_pct = $&ring_late_low_pct"
echo "settle_low_ns = $&settle_low_ns"
echo "step_low_mv = $&step_low_mv"

.endc
.end
