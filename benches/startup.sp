* startup: time from supply ramp to every bias settled
* ---------------------------------------------------------------------------
* startup.sp    Bias start-up from a 20 ns supply ramp
* ---------------------------------------------------------------------------
* Every node starts at 0 V. The bench reference current ramps with the
* supply. settle.py reports when each bias node stays within 10 mV of its
* final value, counted from the start of the ramp. The detector's coupling
* nodes settle on a 3.3 us time constant, so the run is 30 us long.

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
* bulk driver nets from the core's own instance name, which the sign-off
* renames with the core's other nets when the core is extracted
set bd_p = xcore.xbd_p.
set bd_n = xcore.xbd_n.
save v(iref) v(xdut.xcore.vg) v(xdut.xcore.tail)
+ v(xdut.xcore.d_p) v(xdut.xcore.d_n) v(xdut.out_p) v(xdut.out_n)
+ v(xdut.pw_p) v(xdut.pw_n) v(if_p) v(if_n)
+ v(xdut.{$bd_p}o1) v(xdut.{$bd_p}o2) v(xdut.{$bd_n}o2)
+ v(xdut.xenvdet.vbd) v(xdut.xenvdet.gp) v(xdut.xenvdet.gn) v(xdut.det_p) v(xdut.det_n)
tran 1n 30u 0 2n uic
wrdata startup.dat v(iref) v(xdut.xcore.vg) v(xdut.xcore.tail)
+ v(xdut.xcore.d_p) v(xdut.xcore.d_n) v(xdut.out_p) v(xdut.out_n)
+ v(xdut.pw_p) v(xdut.pw_n) v(if_p) v(if_n)
+ v(xdut.{$bd_p}o1) v(xdut.{$bd_p}o2) v(xdut.{$bd_n}o2)
+ v(xdut.xenvdet.vbd) v(xdut.xenvdet.gp) v(xdut.xenvdet.gn) v(xdut.det_p) v(xdut.det_n)
.endc
.end
