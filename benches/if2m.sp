* if2m: conversion gain with a true 2 MHz IF, for comparison with gain
* ---------------------------------------------------------------------------
* if2m.sp    Conversion gain at a 2 MHz IF, 600 mVpp LO
* ---------------------------------------------------------------------------
* RF at f_lo + 2 MHz. sinefit.py fits the IF at 2 MHz and the gates at the RF
* frequency over two IF periods after 200 ns of settling. Too long for CI.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../ip/mixer.sp

.include fixture.sp

* conditions
.param f_rf=2.442e9 rf_emf=3.3m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(if_p) v(if_n) v(xdut.xcore.g_p) v(xdut.xcore.g_n)
tran 4p 1.2u 200n 4p
let vif = v(if_p) - v(if_n)
let vgate = v(xdut.xcore.g_p) - v(xdut.xcore.g_n)
wrdata if2m.dat vif vgate
.endc
.end
