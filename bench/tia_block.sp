tia_block : TIA alone with the photodiode model
* ----------------------------------------------------------------------------
* tia_block.sp : TIA alone with the photodiode, both ranges
* ----------------------------------------------------------------------------

.include ../cells/bias.spice
.include lib/photodiode.spice

.param iavg   = 0
.param i0     = 5u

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
* Photodiode and its anode node
* ============================================================================

xpd       in         pd_bias    jk    ja    photodiode
iph       jk         ja         dc {iavg} ac 1

* The light detector's nmos diode (about 5 kohm near 10 uA) and its 20 pF
* bypass hold the anode.
vanode    anode_src  0          0.5
ranode    anode_src  pd_bias    5k
canode    pd_bias    0          20p

* Settled offset loop: Ms carries the average photocurrent plus I0, Mr carries
* I0, so both RF carry the same DC.
isig      aux        in         {iavg + i0}
irep      aux        in_rep     {i0}

* ============================================================================
* Device under test and its load
* ============================================================================

xtia      vdd  0  in  in_rep  pd_bias  outp  outn  low_range  rx_en  ib  tia

* first post-amplifier cell input, estimated
cload_p   outp       0          30f
cload_n   outn       0          30f

.control

* ============================================================================
* Operating point, high range
* ============================================================================

op
let idd_ma   = -i(vdd)*1e3
let cm_out_v = (v(outp)+v(outn))/2
let cm_in_v  = (v(in)+v(in_rep))/2
let pd_reverse_v = v(in)-v(pd_bias)
echo "idd_ma = $&idd_ma"
echo "cm_out_v = $&cm_out_v"
echo "cm_in_v = $&cm_in_v"
echo "pd_reverse_v = $&pd_reverse_v"
set supply = $&v(vdd)
let vdiff0 = v(outp)-v(outn)
set vdiff0 = $&vdiff0

* sign and DC gain: 1 uA more photocurrent must raise outp - outn
alter iph dc = 1e-6
op
let zt_dc_ohm = (v(outp)-v(outn)-$vdiff0)/1e-6
echo "zt_dc_ohm = $&zt_dc_ohm"
alter iph dc = 0

* ============================================================================
* Transimpedance, high range
* ============================================================================

ac dec 50 100k 10g
let zt = db(v(outp)-v(outn))
meas ac zt_dbohm find zt at=10meg
let zt_3db = zt_dbohm - 3
meas ac bw_hz when zt=zt_3db fall=1
meas ac zt_max max zt from=10meg to=10g
let bw_mhz     = bw_hz/1e6
let peaking_db = zt_max - zt_dbohm
echo "bw_mhz = $&bw_mhz"
echo "peaking_db = $&peaking_db"

* ============================================================================
* Input-referred noise, 1 kHz to 250 MHz, high range
* ============================================================================

noise v(outp,outn) iph dec 20 1k 250meg
let in_rms_na = inoise_total*1e9
echo "in_rms_na = $&in_rms_na"

* ============================================================================
* Low range
* ============================================================================

alter vrange dc = $supply
op
let idd_low_ma   = -i(vdd)*1e3
let cm_out_low_v = (v(outp)+v(outn))/2
echo "idd_low_ma = $&idd_low_ma"
echo "cm_out_low_v = $&cm_out_low_v"

ac dec 50 100k 10g
let zt_low = db(v(outp)-v(outn))
meas ac zt_low_dbohm find zt_low at=10meg
let zt_low_3db = zt_low_dbohm - 3
meas ac bw_low_hz when zt_low=zt_low_3db fall=1
let bw_low_mhz = bw_low_hz/1e6
echo "bw_low_mhz = $&bw_low_mhz"

* ============================================================================
* Sleep
* ============================================================================

* the bias block gates ib and the offset loop holds Ms and Mr off in sleep
alter vrange dc = 0
alter ven dc = 0
alter isig dc = 0
alter irep dc = 0
op
let idd_sleep_ua = -i(vdd)*1e6
echo "idd_sleep_ua = $&idd_sleep_ua"

.endc
.end
