* ----------------------------------------------------------------------------
* offset_loop.spice : DC offset cancellation integrator and sources
* ----------------------------------------------------------------------------
* Parallel devices are m=N with mult=N beside it: m sets the current and
* mult the area that the kit's mismatch counts, so each group carries the
* mismatch of its N fingers.

.subckt offset_loop vdd vss sense_p sense_n tia_p tia_n in in_rep low_range rx_en fast ib

* ============================================================================
* Enables
* ============================================================================
xmpi  enb   rx_en     vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmni  enb   rx_en     vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58

* low range and enabled, active low
xmpl1 lob   low_range vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmpl2 lob   rx_en     vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmnl1 lob   low_range nl    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmnl2 nl    rx_en     vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* fast and enabled
xmpf1 fenb  fast      vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmpf2 fenb  rx_en     vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmnf1 fenb  fast      nf    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmnf2 nf    rx_en     vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmpfi fen   fenb      vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xmnfi fen   fenb      vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* ============================================================================
* Bias mirrors
* ============================================================================
* Unit 2/4 at 0.5 uA
xmb   ib    ib        vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=4    ad=0.58  as=0.58  pd=4.58  ps=4.58 m=20 mult=20
* OTA tail and load, 0.34 uA at tt and 0.26 uA at ss_cold. Their ratio
* sets the OTA input offset, so both are 64 um2.
xmt   tail  ib        vss   vss  sky130_fd_pr__nfet_01v8 w=4    l=16   ad=1.16  as=1.16  pd=8.58  ps=8.58
xmps  gp    ib        vss   vss  sky130_fd_pr__nfet_01v8 w=4    l=16   ad=1.16  as=1.16  pd=8.58  ps=8.58
xmrs  gref  ib        vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=4    ad=0.58  as=0.58  pd=4.58  ps=4.58 m=3 mult=3
xmfs  gs    ib        vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=4    ad=0.58  as=0.58  pd=4.58  ps=4.58 m=6 mult=6
* boost tails of 20 units, so that C_int started at either rail settles
* within 10 us at ss_cold
xmtd  tdn   ib        vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=4    ad=0.58  as=0.58  pd=4.58  ps=4.58 m=20 mult=20
xmtu  tup   ib        vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=4    ad=0.58  as=0.58  pd=4.58  ps=4.58 m=20 mult=20

* OTA load reference, parked at vdd in sleep. Keep the load below w=7,
* where the next model bin adds 3 mV of systematic offset. The park switch
* is 0.5 long, because at 0.15 it leaks 10 nA into gp at ff_hot.
xmpd  gp    gp        vdd   vdd  sky130_fd_pr__pfet_01v8 w=4    l=16   ad=1.16  as=1.16  pd=8.58  ps=8.58 m=2 mult=2
xmpo  gp    rx_en     vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58

* ============================================================================
* RC sense
* ============================================================================
* Taps at 0.975 (cascode gates) and 0.9 (pair gates) of the output level.
xr1p  sense_p cp      vss        sky130_fd_pr__res_high_po_0p35 l=10.8
xr2p  cp      sp      vss        sky130_fd_pr__res_high_po_0p35 l=32.3
xr3p  sp      tp      vss        sky130_fd_pr__res_high_po_0p35 l=118.6
xr4p  tp      bp      vss        sky130_fd_pr__res_high_po_0p35 l=269.4
xr1n  sense_n cn      vss        sky130_fd_pr__res_high_po_0p35 l=10.8
xr2n  cn      sn      vss        sky130_fd_pr__res_high_po_0p35 l=32.3
xr3n  sn      tn      vss        sky130_fd_pr__res_high_po_0p35 l=118.6
xr4n  tn      bn      vss        sky130_fd_pr__res_high_po_0p35 l=269.4
* open in sleep, or the dividers draw 9 uA through the post-amplifier loads
xmbp  bp    rx_en     vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmbn  bn    rx_en     vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xcsp  sp      vss                sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcsn  sn      vss                sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* ============================================================================
* Integrating OTA
* ============================================================================
* Rising sense_p pulls x down, which raises Ms.
xm1   d1    sp        tail  vss  sky130_fd_pr__nfet_01v8 w=4    l=5    ad=1.16  as=1.16  pd=8.58  ps=8.58
xm2   d2    sn        tail  vss  sky130_fd_pr__nfet_01v8 w=4    l=5    ad=1.16  as=1.16  pd=8.58  ps=8.58
xmc1  x     cp        d1    vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
xmc2  vdd   cn        d2    vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
xmpl  x     gp        vdd   vdd  sky130_fd_pr__pfet_01v8 w=4    l=16   ad=1.16  as=1.16  pd=8.58  ps=8.58
* Lower plate on vdd, so that Ms's gate follows its source and supply
* ripple below the loop's band does not modulate the correction current.
xcint x     vdd                  sky130_fd_pr__cap_mim_m3_1 w=122 l=122

* ============================================================================
* Slew boost
* ============================================================================
* Each pair compares the 0.625 tap of one output with the 0.9 tap of the
* other, so it stays off until the outputs part by several hundred
* millivolts. PRBS7 ripple at the taps stays below that.
xmdb1 x     tp        tdn   vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
xmdb2 vdd   sn        tdn   vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
xmub1 gb    tn        tup   vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
xmub2 vdd   sp        tup   vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
xmbd  gb    gb        vdd   vdd  sky130_fd_pr__pfet_01v8 w=8    l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58
xmbu  x     gb        vdd   vdd  sky130_fd_pr__pfet_01v8 w=8    l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58
xmbo  gb    rx_en     vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* ============================================================================
* Overload rescue
* ============================================================================
* At the top of the low range the TIA folds back once its error passes
* about 150 uA: its outputs, and with them the post-amplifier's, take the
* wrong sign, and the loop then drives x to vdd and stays there. The input
* difference in - in_rep keeps its sign, so this comparator trips when in
* falls 70 to 95 mV below in_rep (ss_cold to ff_hot), just short of the
* fold, and steers its tail out of x, harder than the up boost and the fast
* transconductor can push.
xmkt  kt    ib        vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=4    ad=0.58  as=0.58  pd=4.58  ps=4.58 m=6 mult=6
xmk1  ka    in        kt    vss  sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58
xmk2  vdd   in_rep    kt    vss  sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58

* ka rises once in's half of the tail falls below one sixth
xmkf  kg    ib        vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=4    ad=0.58  as=0.58  pd=4.58  ps=4.58
xmkd  kg    kg        vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58
xmka  ka    kg        vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58

* steering reference about 0.3 V below vdd
xrkr  vdd   kr        vss        sky130_fd_pr__res_high_po_0p35 l=350
xmkr  kr    ib        vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=4    ad=0.58  as=0.58  pd=4.58  ps=4.58 m=2 mult=2

* steering pair, 22 uA, and 120 uA more in fast mode to outrun the fast
* transconductor's pull-up
xmqt  kq    ib        vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=4    ad=0.58  as=0.58  pd=4.58  ps=4.58 m=45 mult=45
xmqf  kqf   fb        vss   vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58 m=24 mult=24
xmqs  kq    fen       kqf   vss  sky130_fd_pr__nfet_01v8 w=30   l=0.15 ad=8.7   as=8.7   pd=60.58 ps=60.58
xmq1  x     ka        kq    vss  sky130_fd_pr__nfet_01v8 w=40   l=0.5  ad=11.6  as=11.6  pd=80.58 ps=80.58
xmq2  vdd   kr        kq    vss  sky130_fd_pr__nfet_01v8 w=40   l=0.5  ad=11.6  as=11.6  pd=80.58 ps=80.58

* ============================================================================
* Fast transconductor
* ============================================================================
* Senses the TIA's outputs, ahead of the limiting post-amplifier, so the
* average of balanced data is the centre of the eye at every level.
xrfp  tia_p fip       vss        sky130_fd_pr__res_high_po_0p35 l=33
xrfn  tia_n fin       vss        sky130_fd_pr__res_high_po_0p35 l=33
xcfp  fip     vss                sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcfn  fin     vss                sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Bias in units of 5 uA. The pmos master and its copies are cascoded, so
* that each sits at the same drain voltage as the pmos source whatever x
* does, and the nmos diode fb takes two units for the tails. The master
* carries a copy of the output switch for the same reason.
xmfb  fp    ib        vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=4    ad=0.58  as=0.58  pd=4.58  ps=4.58 m=20 mult=20
xmfpd fpm   fp        vdd   vdd  sky130_fd_pr__pfet_01v8 w=20   l=1    ad=5.8   as=5.8   pd=40.58 ps=40.58
xmfpc fpk   fpb       fpm   vdd  sky130_fd_pr__pfet_01v8 w=20   l=0.5  ad=5.8   as=5.8   pd=40.58 ps=40.58
xmfpk fp    vss       fpk   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58 m=4 mult=4
xmfpz fp    rx_en     vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmfbp fbm   fp        vdd   vdd  sky130_fd_pr__pfet_01v8 w=20   l=1    ad=5.8   as=5.8   pd=40.58 ps=40.58
xmfbc fb    fpb       fbm   vdd  sky130_fd_pr__pfet_01v8 w=20   l=0.5  ad=5.8   as=5.8   pd=40.58 ps=40.58
xmfbd fbq   fb        vss   vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58 m=2 mult=2
xmfbq fb    fbc       fbq   vss  sky130_fd_pr__nfet_01v8 w=8    l=0.5  ad=2.32  as=2.32  pd=16.58 ps=16.58 m=2 mult=2
xmfbz fb    enb       vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* Cascode biases, about 0.12 V of drain voltage for the pmos sources and
* 0.2 V for the nmos tail and its diode. The pmos one is taken from ib, or
* the whole bias has a second state with no current at all.
xmfbn fpb   ib        vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=4    ad=0.58  as=0.58  pd=4.58  ps=4.58 m=10 mult=10
xmfbb fpb   fpb       vdd   vdd  sky130_fd_pr__pfet_01v8 w=3.3  l=1    ad=0.957 as=0.957 pd=7.18  ps=7.18
xmfcp fcm   fp        vdd   vdd  sky130_fd_pr__pfet_01v8 w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58
xmfcc fbc   fpb       fcm   vdd  sky130_fd_pr__pfet_01v8 w=10   l=0.5  ad=2.9   as=2.9   pd=20.58 ps=20.58
xmfcd fbc   fbc       vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58

* Tail of about 31.35 units, cascoded as its diode is. At twice the pmos
* source's 16 units the fast mode left the TIA's outputs 1.35, 1.10 and
* 0.84 mV low with data (ss_cold, tt, ff_hot), while the trim moves them up
* by 1.25 mV at ss_cold and 2.0 mV at ff_hot. It favours ss_cold, where the
* slow loop corrects least after the hand-over.
xmft  ftq   fb        vss   vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58 m=31 mult=31
xmftx ftq   fb        vss   vss  sky130_fd_pr__nfet_01v8 w=1.4  l=1    ad=0.406 as=0.406 pd=3.38  ps=3.38
xmftc fm    fbc       ftq   vss  sky130_fd_pr__nfet_01v8 w=8    l=0.5  ad=2.32  as=2.32  pd=16.58 ps=16.58 m=31 mult=31
xmfcx fm    fbc       ftq   vss  sky130_fd_pr__nfet_01v8 w=2.8  l=0.5  ad=0.812 as=0.812 pd=6.18  ps=6.18
xmfw  ft    fen       fm    vss  sky130_fd_pr__nfet_01v8 w=40   l=0.15 ad=11.6  as=11.6  pd=80.58 ps=80.58
xmf1  fd1   fip       ft    vss  sky130_fd_pr__nfet_01v8 w=150  l=1    ad=43.5  as=43.5  pd=300.58 ps=300.58
xmf2  fd2   fin       ft    vss  sky130_fd_pr__nfet_01v8 w=150  l=1    ad=43.5  as=43.5  pd=300.58 ps=300.58

* The cascodes hold both drains about 0.2 V above the tail wherever x sits,
* since x spans 0.8 to 1.75 V over levels and corners. Their gate is pulled
* to vss as fen falls, so that the pair's channel charge stays off x.
xmfc1 x     fcg       fd1   vss  sky130_fd_pr__nfet_01v8 w=40   l=0.5  ad=11.6  as=11.6  pd=80.58 ps=80.58
xmfc2 vdd   fcg       fd2   vss  sky130_fd_pr__nfet_01v8 w=40   l=0.5  ad=11.6  as=11.6  pd=80.58 ps=80.58
xmfcz fcg   fenb      vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* Cascode bias from a replica of the tail node, so that no bias current
* returns through ft. At ss_cold it runs into vdd, where the pair keeps
* about 0.1 V.
xmfh1 vdd   fip       fts   vss  sky130_fd_pr__nfet_01v8 w=4.7  l=1    ad=1.363 as=1.363 pd=9.98  ps=9.98
xmfh2 vdd   fin       fts   vss  sky130_fd_pr__nfet_01v8 w=4.7  l=1    ad=1.363 as=1.363 pd=9.98  ps=9.98
xmfhw fts   fen       fhm   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xmfhs fhm   fb        vss   vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58 m=2 mult=2
xrfr  frs   fts       vss        sky130_fd_pr__res_high_po_0p35 l=44
xmfr  fcg   fcg       frs   vss  sky130_fd_pr__nfet_01v8 w=2.5  l=0.5  ad=0.725 as=0.725 pd=5.58  ps=5.58
xmfrs fcg   fenb      frp   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmfrp frp   fp        vdd   vdd  sky130_fd_pr__pfet_01v8 w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58

* pmos source of 16 units, cascoded so that its drain voltage does not
* follow x, and reaching x through a short pmos switch so that its own
* channel charge stays off x
xmfu  fsu   fp        vdd   vdd  sky130_fd_pr__pfet_01v8 w=20   l=1    ad=5.8   as=5.8   pd=40.58 ps=40.58 m=8 mult=8
xmfuc fcd   fpb       fsu   vdd  sky130_fd_pr__pfet_01v8 w=20   l=0.5  ad=5.8   as=5.8   pd=40.58 ps=40.58 m=8 mult=8
xmfus x     fenb      fcd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58 m=32 mult=32

* ============================================================================
* Gate follower
* ============================================================================
* Its body is its source, in an isolated pwell over deep nwell: with the
* body on vss, gs followed x at only 0.83 and Ms's current moved with vdd.
* Without the body effect x fell to 0.71 V at ss_cold, below the fast
* transconductor's cascodes, so the follower runs at three times the
* current in a third of the width to lift x back by about 0.1 V.
xmf   vdd   x         gs    gs   sky130_fd_pr__nfet_01v8 w=8    l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58

* ============================================================================
* Sources Ms and Mr
* ============================================================================
* Source resistors halve the rise of gm with current.
xmhs  ahs   enb       vdd   vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
xrss  ahs   shs       vss        sky130_fd_pr__res_high_po_0p35 l=5.4
xms   in    gs        shs   vdd  sky130_fd_pr__pfet_01v8 w=16   l=0.5  ad=4.64  as=4.64  pd=32.58 ps=32.58

* The range switch is on the drains. With it on the sources, the copies'
* sources floated in the high range and coupled vdd into in and in_rep
* unequally (13 uA/V at 100 MHz, tt).
xmhsl ahsl  enb       vdd   vdd  sky130_fd_pr__pfet_01v8 w=10   l=0.15 ad=2.9   as=2.9   pd=20.58 ps=20.58 m=4 mult=4
xrssl ahsl  shsl      vss        sky130_fd_pr__res_high_po_1p41 l=2.2
xmsl  dsl   gs        shsl  vdd  sky130_fd_pr__pfet_01v8 w=16   l=0.5  ad=4.64  as=4.64  pd=32.58 ps=32.58 m=10 mult=10
xmdsl in    lob       dsl   vdd  sky130_fd_pr__pfet_01v8 w=10   l=0.15 ad=2.9   as=2.9   pd=20.58 ps=20.58 m=4 mult=4

xmhr  ahr   enb       vdd   vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
xrsr  ahr   shr       vss        sky130_fd_pr__res_high_po_0p35 l=5.4
xmr   in_rep gref     shr   vdd  sky130_fd_pr__pfet_01v8 w=16   l=0.5  ad=4.64  as=4.64  pd=32.58 ps=32.58

xmhrl ahrl  enb       vdd   vdd  sky130_fd_pr__pfet_01v8 w=10   l=0.15 ad=2.9   as=2.9   pd=20.58 ps=20.58 m=4 mult=4
xrsrl ahrl  shrl      vss        sky130_fd_pr__res_high_po_1p41 l=2.2
xmrl  drl   gref      shrl  vdd  sky130_fd_pr__pfet_01v8 w=16   l=0.5  ad=4.64  as=4.64  pd=32.58 ps=32.58 m=10 mult=10
xmdrl in_rep lob      drl   vdd  sky130_fd_pr__pfet_01v8 w=10   l=0.15 ad=2.9   as=2.9   pd=20.58 ps=20.58 m=4 mult=4

* Mr reference at one fifth of I0
xmhd  ahd   vss       vdd   vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
xrsd  ahd   shd       vss        sky130_fd_pr__res_high_po_0p35 l=27
xmrd  gref  gref      shd   vdd  sky130_fd_pr__pfet_01v8 w=3.2  l=0.5  ad=0.93  as=0.93  pd=6.98  ps=6.98
* filters the reference mirror noise, which Mr would copy five times over
xcgr  vdd     gref               sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* ============================================================================
* Sleep hold of C_int
* ============================================================================
* The loop bias is off in sleep. A resistor across vdd less one nmos Vgs
* sets a current that follows the bias block over corners (0.76 to 1.29
* times typical), and a half-current copy of the Mr reference and of the
* follower then rebuilds the dark-state x.
xmhe  ahf   rx_en     vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xrhf  ahf   hf        vss        sky130_fd_pr__res_high_po_0p35 l=600
xmhf  hf    hf        vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=4    ad=0.58  as=0.58  pd=4.58  ps=4.58
xmhz  hf    rx_en     vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmhk  hg    hf        vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=4    ad=0.58  as=0.58  pd=4.58  ps=4.58

* Mr reference at half current, and its copy into the follower replica
xrhd  vdd   shg       vss        sky130_fd_pr__res_high_po_0p35 l=54
xmgh  hg    hg        shg   vdd  sky130_fd_pr__pfet_01v8 w=1.6  l=0.5  ad=0.46  as=0.46  pd=3.78  ps=3.78
xrhc  vdd   shc       vss        sky130_fd_pr__res_high_po_0p35 l=54
xmhc  xh    hg        shc   vdd  sky130_fd_pr__pfet_01v8 w=1.6  l=0.5  ad=0.46  as=0.46  pd=3.78  ps=3.78
* in the follower's deep nwell, body on its source as the follower's, and
* at the follower's current density
xmfh  xh    xh        hg    hg   sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58

xmhn  x     enb       xh    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmhp  x     rx_en     xh    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* ============================================================================
* Sleep path
* ============================================================================
* Keeps the photodiode reverse-biased while the TIA is off, up to 150 uA.
* At L = 0.15 its leakage awake at ff_hot followed the ripple on vdd.
xmsp  asp   rx_en     vdd   vdd  sky130_fd_pr__pfet_01v8 w=10   l=0.35 ad=2.9   as=2.9   pd=20.58 ps=20.58
xrsp  asp   in        vss        sky130_fd_pr__res_high_po_1p41 l=2.6

* Load copy at in_rep, half the width with source and drain joined, so
* that it has the sleep path's drain junction and gate overlap to rx_en
* but never conducts, asleep or awake
xmspr aspr  rx_en     aspr  vdd  sky130_fd_pr__pfet_01v8 w=5    l=0.35 ad=1.45  as=1.45  pd=10.58 ps=10.58
xrspr aspr  in_rep    vss        sky130_fd_pr__res_high_po_1p41 l=2.6

* ============================================================================
* Wire load estimates
* ============================================================================
* gs is routed over a vdd shield, so that its load follows Ms's source
cwg   gs    vdd  20f
cwx   x     vss  20f
cwk   ka    vss  5f
cwfe  fen   vss  10f
cwfp  fp    vss  10f
cwfb  fb    vss  10f

* pwell to deep nwell junctions of the follower (about 60 um2) and its
* replica (about 20 um2), at the kit's 0.38 fF/um2 and 0.37 fF/um
cjf   gs    vdd  35f
cjh   hg    vdd  15f

.ends offset_loop
