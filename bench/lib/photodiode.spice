* ----------------------------------------------------------------------------
* photodiode.spice : PIN photodiode with bond wires and pads
* ----------------------------------------------------------------------------
* The photocurrent source goes from jk to ja (positive value = light).
* Pads sit on the chip side of each bond wire.

.subckt photodiode cathode anode jk ja

* pads and bond wires
cpad_k  cathode 0    0.25p
cpad_a  anode   0    0.25p
lbond_k cathode wk   1n
lbond_a anode   ja   1n

* series resistance and junction
rs      wk      jk   20
cj      jk      ja   4p
dpd     ja      jk   pd_dark

.model pd_dark d(is=1n n=1 eg=0.64 xti=0 bv=30)
.ends photodiode
