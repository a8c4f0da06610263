* ----------------------------------------------------------------------------
* light_detector.spice : photocurrent detector with hysteresis
* ----------------------------------------------------------------------------

.subckt light_detector vdd vss pd_bias light_raw ib

* ============================================================================
* Photodiode return
* ============================================================================
* Wide enough that 200 uA at ss_cold leaves pd_bias below 0.8 V.

xmd1   pd_bias pd_bias vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=1
+      ad=23.2 as=23.2 pd=160.58 ps=160.58
xcpd1  pd_bias vss    sky130_fd_pr__cap_mim_m3_1 w=55 l=55
xcpd2  pd_bias vss    sky130_fd_pr__cap_mim_m3_1 w=55 l=55
xcpd3  pd_bias vss    sky130_fd_pr__cap_mim_m3_1 w=55 l=55
xcpd4  pd_bias vss    sky130_fd_pr__cap_mim_m3_1 w=55 l=55

* ============================================================================
* Standing current
* ============================================================================
* xmsp sources about 0.75 ib into pd_bias, which holds the diode near its
* operating point in the dark. Without it only the dark current flows, and a
* weak light step must first charge the 33 pF on pd_bias. xmsv returns a copy
* of the same current at vs, so xr1 carries the photocurrent alone.

xms    pbias   ib    vss  vss  sky130_fd_pr__nfet_01v8 w=6   l=2 nf=1
+      ad=1.74  as=1.74  pd=12.58 ps=12.58
xmsd   pbias   pbias vdd  vdd  sky130_fd_pr__pfet_01v8 w=6   l=4 nf=1
+      ad=1.74  as=1.74  pd=12.58 ps=12.58
xmsp   pd_bias pbias vdd  vdd  sky130_fd_pr__pfet_01v8 w=6   l=4 nf=1
+      ad=1.74  as=1.74  pd=12.58 ps=12.58

* 12 % wider than xmsp. xmd2 copies the standing current high with its drain
* near 1 V, and equal widths would lower both thresholds.
xmsv   vs      pbias vdd  vdd  sky130_fd_pr__pfet_01v8 w=6.7 l=4 nf=1
+      ad=1.943 as=1.943 pd=13.98 ps=13.98

* ============================================================================
* Sense
* ============================================================================
* 1:1 copy into xr1, low-passed by xcf (about 0.6 us with the kit values).

xmd2   vs   pd_bias vss  vss  sky130_fd_pr__nfet_01v8 w=80 l=2 nf=1
+      ad=23.2 as=23.2 pd=160.58 ps=160.58
xr1    vdd  vs   vss          sky130_fd_pr__res_high_po_0p35 l=1120
xcf    vs   vss               sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* ============================================================================
* Threshold
* ============================================================================
* The reference carries a copy of ib, so the thresholds follow the bias.
* mh shorts rb while light_raw is high, which moves the threshold from
* assert to release.

xmb    ib   ib   vss  vss  sky130_fd_pr__nfet_01v8 w=8  l=2 nf=1
+      ad=2.32 as=2.32 pd=16.58 ps=16.58
xmr    vr   ib   vss  vss  sky130_fd_pr__nfet_01v8 w=8  l=2 nf=1
+      ad=2.32 as=2.32 pd=16.58 ps=16.58
xra    vdd  vm   vss          sky130_fd_pr__res_high_po_0p35 l=687
xrb    vm   vr   vss          sky130_fd_pr__res_high_po_0p35 l=227
xmh    vr   lb   vm   vdd  sky130_fd_pr__pfet_01v8 w=4  l=0.15 nf=1
+      ad=1.16 as=1.16 pd=8.58 ps=8.58
xcr    vr   vss               sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* ============================================================================
* Comparator
* ============================================================================

xmt    tail ib   vss  vss  sky130_fd_pr__nfet_01v8 w=8  l=2 nf=1
+      ad=2.32 as=2.32 pd=16.58 ps=16.58
xmia   oa   vs   tail vss  sky130_fd_pr__nfet_01v8 w=8  l=2 nf=1
+      ad=2.32 as=2.32 pd=16.58 ps=16.58
xmib   ob   vr   tail vss  sky130_fd_pr__nfet_01v8 w=8  l=2 nf=1
+      ad=2.32 as=2.32 pd=16.58 ps=16.58
xrla   vdd  oa   vss          sky130_fd_pr__res_high_po_0p35 l=500
xrlb   vdd  ob   vss          sky130_fd_pr__res_high_po_0p35 l=1300

* second stage, off in the dark
xmc    out2 ob   vdd  vdd  sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=1
+      ad=5.8  as=5.8  pd=40.58 ps=40.58
xrc    out2 vss  vss          sky130_fd_pr__res_high_po_0p35 l=1500

* ============================================================================
* Output
* ============================================================================

xmp1   lb   out2 vdd  vdd  sky130_fd_pr__pfet_01v8 w=1  l=0.15 nf=1
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1   lb   out2 vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+      ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp2   light_raw lb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2   light_raw lb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+      ad=0.29 as=0.29 pd=2.58 ps=2.58

* ============================================================================
* Wire loads
* ============================================================================

cwpd   pd_bias   vss  50f   $ estimate, pad to detector
cwvs   vs        vss  5f    $ estimate
cwvr   vr        vss  5f    $ estimate
cwlr   light_raw vss  20f   $ estimate, route to the sequencer

.ends light_detector
