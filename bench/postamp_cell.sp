postamp_cell : gain, swing and bandwidth of the loaded cells
* ----------------------------------------------------------------------------
* postamp_cell.sp : loaded post-amplifier cells, gain and swing
* ----------------------------------------------------------------------------

.include cells/bias.spice
.include cells/postamp.spice

.param vid = 0

* ============================================================================
* Supply, bias and enable
* ============================================================================
vdd   vdd   0     {vdd}
vss   vss   0     0
ven   en    0     {vdd}
ren   en    rx_en 50

xbias vdd vss rx_en ib_tia ib_post ib_loop ib_det bias
vmib  ib_post ib  0

* other outputs end in their blocks' reference diodes
xlt   ib_tia  ib_tia  vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xll   ib_loop ib_loop vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=20
xld   ib_det  ib_det  vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ============================================================================
* Input at the TIA output common mode
* ============================================================================
vcm   cm    0     {vdd-0.4}
vip   sp    cm    dc {vid/2}  ac  0.5
vin   sn    cm    dc {-vid/2} ac -0.5
rsp   sp    inp   100
rsn   sn    inn   100

xdut  vdd vss inp inn outp outn ib rx_en postamp

* ============================================================================
* Output load
* ============================================================================
* chip logic
clp   outp  vss   50f
cln   outn  vss   50f
* estimate of the offset loop's RC sense
csp   outp  vss   10f
csn   outn  vss   10f
rsnp  outp  vss   230k
rsnn  outn  vss   230k

.control
set num_threads=1

op
let supply_ma = -1000*i(vdd)
let ib_ua = 1e6*i(vmib)
echo "supply_ma = $&supply_ma"
echo "ib_ua = $&ib_ua"
ac dec 40 1meg 20g
let a1 = db((v(xdut.o1p)-v(xdut.o1n))/(v(inp)-v(inn)))
let a2 = db((v(xdut.o2p)-v(xdut.o2n))/(v(xdut.o1p)-v(xdut.o1n)))
let a3 = db((v(outp)-v(outn))/(v(xdut.o2p)-v(xdut.o2n)))
let atot = db((v(outp)-v(outn))/(v(inp)-v(inn)))
meas ac gain1_db find a1 at=10meg
meas ac gain2_db find a2 at=10meg
meas ac gain3_db find a3 at=10meg
meas ac gainc_db find atot at=10meg
let lim = gainc_db - 3
meas ac bw_hz when atot=lim fall=1
let lim1 = gain1_db - 3
meas ac bw1_hz when a1=lim1 fall=1
let cell_bw_mhz = bw1_hz/1e6
let gain_db = min(gain1_db, min(gain2_db, gain3_db))
let bw_mhz = bw_hz/1e6
echo "gain1_db = $&gain1_db"
echo "gain2_db = $&gain2_db"
echo "gain3_db = $&gain3_db"
echo "gain_db = $&gain_db"
echo "bw_mhz = $&bw_mhz"
echo "cell_bw_mhz = $&cell_bw_mhz"

alterparam vid = 0.4
reset
op
let s1 = abs(v(xdut.o1p)-v(xdut.o1n))
let s2 = abs(v(xdut.o2p)-v(xdut.o2n))
let s3 = abs(v(outp)-v(outn))
let swing_mv = 1000*min(s1, min(s2, s3))

echo "swing_mv = $&swing_mv"
.endc

.end
