bias start-up on a supply ramp

* ----------------------------------------------------------------------------
* startup.sp : bias start-up on a supply ramp
* ----------------------------------------------------------------------------

.param ramp_us = 1
.param run_us  = 40

* ============================================================================
* Supply and enable
* ============================================================================

vdd    vdd  0  pwl(0 0 {ramp_us*1u} {vdd})
ven    en   0  pwl(0 0 {ramp_us*1u} {vdd})
ren    en   rx_en  50

* ============================================================================
* Bias and its loads
* ============================================================================
* Each output ends in an nmos diode as in the receiving blocks. The ammeter
* sits in the light detector's branch, a 1:2 copy of the core current.

xdut   vdd  0  rx_en  ib_tia_m ib_post_m ib_loop_m ib_det_m  bias

vmdet  ib_det_m  ib_det  0
vmtia  ib_tia_m  ib_tia  0
vmpost ib_post_m ib_post 0
vmloop ib_loop_m ib_loop 0
xld    ib_det  ib_det  0  0  sky130_fd_pr__nfet_01v8 w=2  l=4 nf=1
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xlt    ib_tia  ib_tia  0  0  sky130_fd_pr__nfet_01v8 w=8  l=1 nf=1
+      ad=2.32 as=2.32 pd=16.58 ps=16.58
xlp    ib_post ib_post 0  0  sky130_fd_pr__nfet_01v8 w=8  l=1 nf=1
+      ad=2.32 as=2.32 pd=16.58 ps=16.58
xll    ib_loop ib_loop 0  0  sky130_fd_pr__nfet_01v8 w=4  l=1 nf=1
+      ad=1.16 as=1.16 pd=8.58 ps=8.58

* ============================================================================
* Run and measures
* ============================================================================

.options method=gear
.tran 10n {ramp_us*1u + run_us*1u} 0 20n

.control
set num_threads=1
run
let iref    = 2*i(vmdet)
let final   = iref[length(iref)-1]
let vfinal  = v(vdd)[length(iref)-1]
let tramp   = vecmax(time*(v(vdd) lt (vfinal - 1e-6)))
let outside = abs(iref - final) gt (0.02*abs(final) + 1e-12)
let tlast   = vecmax(time*outside)
let settle  = tlast - tramp
if settle < 0
  let settle = 0
end
let settle_us = settle*1e6
let iref_ua   = final*1e6
echo "settle_us = $&settle_us"
echo "iref_ua = $&iref_ua"
let itia_ua  = i(vmtia)[length(iref)-1]*1e6
let ipost_ua = i(vmpost)[length(iref)-1]*1e6
let iloop_ua = i(vmloop)[length(iref)-1]*1e6
let idet_ua  = i(vmdet)[length(iref)-1]*1e6
echo "itia_ua = $&itia_ua"
echo "ipost_ua = $&ipost_ua"
echo "iloop_ua = $&iloop_ua"
echo "idet_ua = $&idet_ua"
.endc

.end
