settle : offset-loop settling after wake and light steps
* ----------------------------------------------------------------------------
* settle.sp : offset-loop settling from sleep and across light steps
* ----------------------------------------------------------------------------
* C_int starts at x_start and the receiver sleeps in the dark for 20 us,
* then rx_en rises. The light (DC, in uA) steps at 40 us and 60 us: dark to
* 10 uA and back in the high range, dark to 150 uA then 10 uA in the low
* range. A step has settled once |outp - outn| stays below 0.1 V.

.include ../cells/lomfiberfrontend.spice
.include ../cells/postamp.spice
.include lib/photodiode.spice
.include lib/fixture.spice

.param vdd     = 1.8
.param low     = 0
.param x_start = 0
.param first   = {low ? 150 : 10}
.param second  = {low ? 10 : 0}

vdd     vdd 0 {vdd}
vlight  light 0 pwl(0 0 40u 0 40.001u {first} 60u {first} 60.001u {second})
vprobe  probe 0 0
vlow    low_range 0 {low * vdd}
vrx     rx_en 0 pwl(0 0 20u 0 20.001u {vdd})
xfix    vdd light probe low_range rx_en outp outn light_raw fixture ipp=1u

.ic v(xfix.xdut.xloop.x) = {x_start}

.control
save v(outp) v(outn)
tran 10n 80u 0 20n
let vout = abs(v(outp) - v(outn))
meas tran last_wake when vout = 0.1 cross=last from=20u to=40u
meas tran last_step when vout = 0.1 cross=last from=40u to=60u
meas tran last_next when vout = 0.1 cross=last from=60u to=80u
let wake_us = (last_wake - 20u) * 1e6
let step_us = (last_step - 40u) * 1e6
let next_us = (last_next - 60u) * 1e6
let settle_us = max(max(wake_us, step_us), next_us)
print wake_us step_us next_us settle_us
.endc
.end
