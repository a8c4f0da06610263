eye_high : high-range eye, 4 uApp PRBS7 at 250 Mb/s
* ----------------------------------------------------------------------------
* eye_high.sp : high-range eye over two PRBS7 periods
* ----------------------------------------------------------------------------

.param vdd = 1.8
.param ipp = 4u
.param low = 0

.include lib/eye.spice
.end
