* startup: time from supply ramp to every bias settled
* ---------------------------------------------------------------------------
* startup.sp    Bias start-up from a 20 ns supply ramp
* ---------------------------------------------------------------------------
* The run starts from the operating point with the supply and iref at
* zero and the LO pins at their static common mode, which the LO must hold
* from power-up. The bench reference current ramps with the supply, and
* det_en stays low, so the detector is held as it is from power-up until a
* self-test. settle.py reports when each node stays within
* 10 mV of its final value, counted from the start of the ramp. Every node
* lies flat to 0.1 mV from 1.5 us at all four corners (6 us runs), so 2 us
* is enough for the final values.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../ip/mixer.sp

.include fixture.sp

* conditions
.param lo_vpp=0 ramp=1 t_ramp=20n det_a=0 det_b=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* nets inside the core's blocks from the core's own instance name, which
* the sign-off renames with the core's other nets when the core is extracted
set bd_p = xcore.xbd_p.
set bd_n = xcore.xbd_n.
set db = xcore.xdb.
set gm = xcore.xgm.
set quad = xcore.xquad.
* mixer path, driver bias and drivers, switch-gate bias, then every
* detector node
save v(iref) v(xdut.xcore.vg) v(xdut.xcore.tail)
+ v(xdut.xcore.d_p) v(xdut.xcore.d_n) v(xdut.out_p) v(xdut.out_n)
+ v(xdut.pw_p) v(xdut.pw_n) v(if_p) v(if_n)
+ v(xdut.xcore.nb) v(xdut.{$db}pb) v(xdut.{$db}sw)
+ v(xdut.{$bd_p}gn1) v(xdut.{$bd_p}gp1) v(xdut.{$bd_p}o1)
+ v(xdut.{$bd_p}gn2) v(xdut.{$bd_p}gp2) v(xdut.{$bd_p}o2) v(xdut.{$bd_n}o2)
+ v(xdut.xcore.vlob) v(xdut.{$quad}lg_p) v(xdut.{$quad}lg_n)
+ v(xdut.{$gm}vbp) v(xdut.{$gm}xrep) v(xdut.{$gm}arep) v(xdut.{$gm}vbl)
+ v(xdut.xenvdet.f1p) v(xdut.xenvdet.f1n) v(xdut.xenvdet.gp) v(xdut.xenvdet.gn)
+ v(xdut.xenvdet.f2p) v(xdut.xenvdet.f2n) v(xdut.xenvdet.f3p) v(xdut.xenvdet.f3n)
+ v(xdut.xenvdet.vbd) v(ith) v(xdut.xenvdet.srect) v(xdut.xenvdet.sref)
+ v(xdut.xenvdet.mp) v(xdut.xenvdet.mn) v(xdut.det_p) v(xdut.det_n)
tran 1n 2u 0 2n
wrdata startup.dat v(iref) v(xdut.xcore.vg) v(xdut.xcore.tail)
+ v(xdut.xcore.d_p) v(xdut.xcore.d_n) v(xdut.out_p) v(xdut.out_n)
+ v(xdut.pw_p) v(xdut.pw_n) v(if_p) v(if_n)
+ v(xdut.xcore.nb) v(xdut.{$db}pb) v(xdut.{$db}sw)
+ v(xdut.{$bd_p}gn1) v(xdut.{$bd_p}gp1) v(xdut.{$bd_p}o1)
+ v(xdut.{$bd_p}gn2) v(xdut.{$bd_p}gp2) v(xdut.{$bd_p}o2) v(xdut.{$bd_n}o2)
+ v(xdut.xcore.vlob) v(xdut.{$quad}lg_p) v(xdut.{$quad}lg_n)
+ v(xdut.{$gm}vbp) v(xdut.{$gm}xrep) v(xdut.{$gm}arep) v(xdut.{$gm}vbl)
+ v(xdut.xenvdet.f1p) v(xdut.xenvdet.f1n) v(xdut.xenvdet.gp) v(xdut.xenvdet.gn)
+ v(xdut.xenvdet.f2p) v(xdut.xenvdet.f2n) v(xdut.xenvdet.f3p) v(xdut.xenvdet.f3n)
+ v(xdut.xenvdet.vbd) v(ith) v(xdut.xenvdet.srect) v(xdut.xenvdet.sref)
+ v(xdut.xenvdet.mp) v(xdut.xenvdet.mn) v(xdut.det_p) v(xdut.det_n)
.endc
.end
