* ----------------------------------------------------------------------------
* bias.spice : beta-multiplier bias with start-up
* ----------------------------------------------------------------------------
* Parallel devices are m=N with mult=N beside it: m sets the current and
* mult the area that the kit's mismatch counts, so each group carries the
* mismatch of its N fingers.

.subckt bias vdd vss rx_en ib_tia ib_post ib_loop ib_det

* ============================================================================
* Core
* ============================================================================
* Weak-inversion beta multiplier, K = 4, 2 uA a branch at typical. The pmos
* diode is the only one in the cell and stands alone above xmn2, because a
* pmos diode over an nmos diode does not fit at 1.62 V and -40 C.

xmp1   pg   pg   vdd  vdd  sky130_fd_pr__pfet_01v8 w=8  l=2 nf=1 m=2 mult=2
+      ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp2   ng   pg   vdd  vdd  sky130_fd_pr__pfet_01v8 w=8  l=2 nf=1 m=2 mult=2
+      ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn1   ng   ng   vss  vss  sky130_fd_pr__nfet_01v8 w=20 l=2 nf=1 m=4 mult=4
+      ad=5.8  as=5.8  pd=40.58 ps=40.58
xmn2   pg   ng   ns   vss  sky130_fd_pr__nfet_01v8 w=20 l=2 nf=1 m=16 mult=16
+      ad=5.8  as=5.8  pd=40.58 ps=40.58
xrs    ns   vss  vss      sky130_fd_pr__res_high_po_0p35 l=22.5

* ============================================================================
* Start-up
* ============================================================================
* The supply ramp couples su high through xcsu, and xmsu3 pulls pg down until
* the core conducts. xmsu2 then empties su, after which the leg draws nothing.

xcsu   su   vdd           sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xmsu2  su   ng   vss  vss  sky130_fd_pr__nfet_01v8 w=20 l=2 nf=1 m=2 mult=2
+      ad=5.8  as=5.8  pd=40.58 ps=40.58
xmsu3  pg   su   vss  vss  sky130_fd_pr__nfet_01v8 w=1  l=1 nf=1
+      ad=0.29 as=0.29 pd=2.58  ps=2.58

* ============================================================================
* Enable
* ============================================================================

xmpi   enb  rx_en vdd vdd  sky130_fd_pr__pfet_01v8 w=1  l=0.15 nf=1
+      ad=0.29 as=0.29 pd=2.58  ps=2.58
xmni   enb  rx_en vss vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+      ad=0.145 as=0.145 pd=1.58 ps=1.58

* ============================================================================
* Outputs
* ============================================================================

* light detector, always on, 1 uA
xmpd   ib_det pg vdd  vdd  sky130_fd_pr__pfet_01v8 w=8  l=2 nf=1 m=1
+      ad=2.32 as=2.32 pd=16.58 ps=16.58

* tia, 20 uA
xmpt   st   pg   vdd  vdd  sky130_fd_pr__pfet_01v8 w=8  l=2 nf=1 m=20 mult=20
+      ad=2.32 as=2.32 pd=16.58 ps=16.58
xmst   ib_tia enb st  vdd  sky130_fd_pr__pfet_01v8 w=2  l=0.15 nf=1
+      ad=0.58 as=0.58 pd=4.58 ps=4.58

* postamp, 20 uA
xmpp   sp   pg   vdd  vdd  sky130_fd_pr__pfet_01v8 w=8  l=2 nf=1 m=20 mult=20
+      ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsp   ib_post enb sp vdd  sky130_fd_pr__pfet_01v8 w=2  l=0.15 nf=1
+      ad=0.58 as=0.58 pd=4.58 ps=4.58

* offset loop, 10 uA
xmpl   sl   pg   vdd  vdd  sky130_fd_pr__pfet_01v8 w=8  l=2 nf=1 m=10 mult=10
+      ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsl   ib_loop enb sl vdd  sky130_fd_pr__pfet_01v8 w=2  l=0.15 nf=1
+      ad=0.58 as=0.58 pd=4.58 ps=4.58

* ============================================================================
* Wire loads
* ============================================================================

cwpg   pg   vss  20f   $ estimate, gate line to six mirrors
cwng   ng   vss  10f   $ estimate

.ends bias
