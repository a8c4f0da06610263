noise : input-referred noise, high range, whole receiver
* ----------------------------------------------------------------------------
* noise.sp : input-referred noise from 1 kHz to 250 MHz
* ----------------------------------------------------------------------------
* An estimate from .noise at the DC point with light at its average.

.include ../cells/lomfiberfrontend.spice
.include ../cells/postamp.spice
.include lib/photodiode.spice
.include lib/fixture.spice

.param vdd  = 1.8
.param iavg = 2u

vdd     vdd 0 {vdd}
vlight  light 0 0.5
vprobe  probe 0 dc 0 ac 1
vlow    low_range 0 0
vrx     rx_en 0 {vdd}
xfix    vdd light probe low_range rx_en outp outn light_raw fixture ipp={2 * iavg}

.control
noise v(outp, outn) vprobe dec 20 1k 250meg 0
setplot noise2
let in_rms_na = inoise_total * 1e9
print in_rms_na
.endc
.end
