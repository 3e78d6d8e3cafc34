* startup: time from supply ramp to every bias settled
* ---------------------------------------------------------------------------
* startup.sp    Bias start-up from a 20 ns supply ramp
* ---------------------------------------------------------------------------
* Every node starts at 0 V. The bench reference current ramps with the
* supply. settle.py reports when each bias node stays within 10 mV of its
* final value, counted from the start of the ramp.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../ip/mixer.sp

.include fixture.sp

* conditions
.param lo_vpp=0 ramp=1 t_ramp=20n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n 3u 0 0.5n uic
wrdata startup.dat v(xdut.vbn) v(xdut.xcore.xgm.vg) v(xdut.xcore.xgm.tail)
+ v(xdut.xcore.d_p) v(xdut.xcore.d_n) v(xdut.out_p) v(xdut.out_n)
+ v(xdut.xcore.pw_p) v(xdut.xcore.pw_n) v(if_p) v(if_n)
.endc
.end
