* ----------------------------------------------------------------------------
* tia_input.spice : low-noise first Cherry-Hooper stage of the TIA
* ----------------------------------------------------------------------------

.subckt tia_input vdd vss inp inn outp outn ib

* ============================================================================
* Bias
* ============================================================================

* reference, 80 uA nominal
xmref       ib     ib     vss    vss    sky130_fd_pr__nfet_01v8  w=8    l=0.5   nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16

* input pair tail, 35x
xmtail1     tail1  ib     vss    vss    sky130_fd_pr__nfet_01v8  w=280  l=0.5   nf=70 ad=40.6   as=41.76  pd=300.3  ps=308.88

* feedback pair tail, 16x
xmtail2     tail2  ib     vss    vss    sky130_fd_pr__nfet_01v8  w=128  l=0.5   nf=32 ad=18.56  as=19.72  pd=137.28 ps=145.86

* negative-impedance sources, 1x each
xmnics_p    nic_p  ib     vss    vss    sky130_fd_pr__nfet_01v8  w=8    l=0.5   nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16
xmnics_n    nic_n  ib     vss    vss    sky130_fd_pr__nfet_01v8  w=8    l=0.5   nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16

* ============================================================================
* Transconductance stage
* ============================================================================

* Twice the current and width of the second stage, at L = 0.18, so that the
* pair's voltage noise against the photodiode's 4 pF is about halved.
xmin_p      xp     inp    tail1  vss    sky130_fd_pr__nfet_01v8  w=320  l=0.18  nf=32 ad=46.4   as=49.3   pd=329.28 ps=349.86
xmin_n      xn     inn    tail1  vss    sky130_fd_pr__nfet_01v8  w=320  l=0.18  nf=32 ad=46.4   as=49.3   pd=329.28 ps=349.86

* about 290 ohm, 0.4 V at 1.4 mA
xrd_p       vdd    xp     vss    sky130_fd_pr__res_high_po_5p73  l=3.75
xrd_n       vdd    xn     vss    sky130_fd_pr__res_high_po_5p73  l=3.75

* ============================================================================
* Shunt-feedback stage
* ============================================================================

* Three times the second stage's gm, because this device's noise is referred
* to the input through the admittance at xp over gm1 * gm2.
xmfb_p      outp   xp     tail2  vss    sky130_fd_pr__nfet_01v8  w=72   l=0.15  nf=12 ad=10.44  as=12.18  pd=75.48  ps=88.06
xmfb_n      outn   xn     tail2  vss    sky130_fd_pr__nfet_01v8  w=72   l=0.15  nf=12 ad=10.44  as=12.18  pd=75.48  ps=88.06

* about 970 ohm, which holds the stage's gain to the second stage's
xrf_p       outp   xp     vss    sky130_fd_pr__res_high_po_1p41  l=3
xrf_n       outn   xn     vss    sky130_fd_pr__res_high_po_1p41  l=3

xrl_p       vdd    outp   vss    sky130_fd_pr__res_high_po_2p85  l=3.1
xrl_n       vdd    outn   vss    sky130_fd_pr__res_high_po_2p85  l=3.1

* ============================================================================
* Negative-impedance load
* ============================================================================

xmnic_p     outp   outn   nic_p  vss    sky130_fd_pr__nfet_01v8  w=8    l=0.15  nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16
xmnic_n     outn   outp   nic_n  vss    sky130_fd_pr__nfet_01v8  w=8    l=0.15  nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16

xcnic       nic_p  nic_n  sky130_fd_pr__cap_mim_m3_1   w=3.39  l=3.39

.ends tia_input
