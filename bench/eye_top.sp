eye_top : high-range eye at the top of the range, 40 uApp PRBS7 at 250 Mb/s
* ----------------------------------------------------------------------------
* eye_top.sp : high-range eye at 20 uA average light
* ----------------------------------------------------------------------------

.param vdd = 1.8
.param ipp = 40u
.param low = 0

.include lib/eye.spice
.end
