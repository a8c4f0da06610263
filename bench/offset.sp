* offset : residual output offset in the dark, loop closed
* ----------------------------------------------------------------------------
* offset.sp : residual differential output offset, no trim
* ----------------------------------------------------------------------------
* The transient starts from the DC point and runs 4 us so that a
* comparator left metastable by the operating point comes to rest.

.include ../cells/lomfiberfrontend.spice
.include ../cells/postamp.spice
.include lib/photodiode.spice
.include lib/fixture.spice

.param vdd = 1.8

vdd     vdd 0 {vdd}
vlight  light 0 0
vprobe  probe 0 0
vlow    low_range 0 0
vrx     rx_en 0 {vdd}
xfix    vdd light probe low_range rx_en outp outn light_raw fixture

.control
tran 10n 4u
meas tran vos find v(outp, outn) at=4u
meas tran raw_v find v(light_raw) at=4u
let vos_mv = vos * 1000
let light_raw = raw_v > v(vdd)[0] / 2
print vos_mv light_raw
.endc
.end
