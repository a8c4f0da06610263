* ----------------------------------------------------------------------------
* postamp_cell.spice : limiting CML gain cell
* ----------------------------------------------------------------------------
* Inverting: outp sits at the drain of the inp device.
* Parallel devices are m=N with mult=N beside it: m sets the current and
* mult the area that the kit's mismatch counts, so each group carries the
* mismatch of its N fingers.

.subckt postamp_cell vdd vss inp inn outp outn ib en

* ============================================================================
* Enable complement
* ============================================================================
xmpe  enb  en   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmne  enb  en   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58

* ============================================================================
* Tail bias
* ============================================================================
* The ib pins of cascaded cells are tied, so each diode takes a share of
* the block current and the tail ratio assumes three cells on one pin.
xmd   ib   ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmon  tg   en   ib   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmoff tg   enb  vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmt   tail tg   vss  vss  sky130_fd_pr__nfet_01v8 w=10   l=0.5  ad=2.9   as=2.9   pd=20.58 ps=20.58 m=15 mult=15

* ============================================================================
* Input pair and loads
* ============================================================================
* Swing is tail current times load, about 0.7 V, because nfet_01v8 tops
* out near 20 /V gm/Id and half the swing sets the gain. Each side is
* eight 10 um fingers, as drawn in common centroid.
xm1   outp inp  tail vss  sky130_fd_pr__nfet_01v8 w=10   l=0.3  ad=2.9   as=2.9   pd=20.58 ps=20.58 m=8 mult=8
xm2   outn inn  tail vss  sky130_fd_pr__nfet_01v8 w=10   l=0.3  ad=2.9   as=2.9   pd=20.58 ps=20.58 m=8 mult=8

* end dummies of the drawn pair and tail, held off; each shares one region
* with a working finger, so only its outer region is counted
xmdp1 tail vss  tail vss  sky130_fd_pr__nfet_01v8 w=10   l=0.3  ad=2.9   as=0     pd=20.58 ps=0
xmdp2 tail vss  tail vss  sky130_fd_pr__nfet_01v8 w=10   l=0.3  ad=2.9   as=0     pd=20.58 ps=0
xmdt  tail vss  tail vss  sky130_fd_pr__nfet_01v8 w=10   l=0.5  ad=2.9   as=0     pd=20.58 ps=0

xrp   vdd  outp vss       sky130_fd_pr__res_high_po_1p41 l=1.75
xrn   vdd  outn vss       sky130_fd_pr__res_high_po_1p41 l=1.75

* ============================================================================
* Band limit
* ============================================================================
* The load and this capacitance set one pole a cell, so the chain's band
* follows the passive corners. Two MIMs across the outputs, one each way
* round, put a bottom plate on each side and count four times over in the
* differential half circuit. The size balances the error rate at ff_hot,
* where the chain is widest and noisiest, against the intersymbol
* interference at ss_cold, where it is narrowest.
xcp   outp outn             sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xcn   outn outp             sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5

.ends postamp_cell
