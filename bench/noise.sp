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

* ============================================================================
* Decade sweep, then the top of the band
* ============================================================================
* A decade sweep stops at the last grid point below its stop frequency
* (223.87 MHz here), so a linear sweep from that point to exactly 250 MHz
* adds the rest, where the density is highest.

noise v(outp, outn) vprobe dec 20 1k 250meg 0
setplot noise2
let decade_total = inoise_total
setplot noise1
let decade_end = frequency[length(frequency) - 1]
let band_end = 250e6
noise v(outp, outn) vprobe lin 41 $&decade_end $&band_end 0
setplot noise4
let f_start_hz = noise1.frequency[0]
let f_end_mhz = noise3.frequency[length(noise3.frequency) - 1] / 1e6
let in_rms_na = sqrt(noise2.decade_total^2 + inoise_total^2) * 1e9
print f_start_hz f_end_mhz in_rms_na
.endc
.end
