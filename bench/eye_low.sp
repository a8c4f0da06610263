eye_low : low-range eye, 100 uApp PRBS7 at 250 Mb/s
* ----------------------------------------------------------------------------
* eye_low.sp : low-range eye over two PRBS7 periods
* ----------------------------------------------------------------------------

.param vdd = 1.8
.param ipp = 100u
.param low = 1

.include lib/eye.spice
.end
