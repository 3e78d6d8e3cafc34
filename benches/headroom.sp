* headroom: saturation margin of the pair and the tail over the LO cycle
* ---------------------------------------------------------------------------
* headroom.sp    Pair and tail VDS less VDSAT, both LO levels
* ---------------------------------------------------------------------------
* VDSAT is read from probe devices of the pair's and the tail's size whose
* terminals copy the real ones through unit-gain sources, so the figure
* needs no device name inside the mixer and holds on an extracted core.
* The switch sources dip lowest at each LO crossing, so the margin is the
* least value over ten LO periods after the wells have settled.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../ip/mixer.sp

.include fixture.sp

* ---------------------------------------------------------------------------
* Probe devices
* ---------------------------------------------------------------------------
* copies of tail, gates and drains
etl  ptail 0 xdut.xcore.tail 0 1
egp  pg_p  0 xdut.xcore.g_p  0 1
egn  pg_n  0 xdut.xcore.g_n  0 1
edp  pd_p  0 xdut.xcore.d_p      0 1
edn  pd_n  0 xdut.xcore.d_n      0 1
esp  ps_p  0 xdut.xcore.s_p      0 1
esn  ps_n  0 xdut.xcore.s_n      0 1
evb  pvbn  0 iref                0 1

* pair halves and one tail unit, sized as in gm
* The pair's sources sit above the tail by the degeneration's drop.
xpp pd_p pg_p ps_p 0 sky130_fd_pr__nfet_01v8 w=80 l=0.25 nf=16
+ ad=11.6 as=13.05 pd=84.64 ps=95.22
xpn pd_n pg_n ps_n 0 sky130_fd_pr__nfet_01v8 w=80 l=0.25 nf=16
+ ad=11.6 as=13.05 pd=84.64 ps=95.22
xpt ptail pvbn 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2
+ ad=2.9 as=5.8 pd=20.58 ps=41.16

.control
set num_threads=1
save v(ptail) v(pd_p) v(pd_n) v(ps_p) v(ps_n)
+ @m.xpp.msky130_fd_pr__nfet_01v8[vdsat] @m.xpn.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xpt.msky130_fd_pr__nfet_01v8[vdsat]

* windows after the wells settle
let t_from = 40e-9
let t_to = t_from + 10/2.44e9
let pair_worst = 1
let tail_worst = 1

foreach mvpp 400 600
  alterparam lo_vpp = {$mvpp/1000}
  reset
  tran 4p $&t_to 0 4p
  let m_p = v(pd_p) - v(ps_p) - @m.xpp.msky130_fd_pr__nfet_01v8[vdsat]
  let m_n = v(pd_n) - v(ps_n) - @m.xpn.msky130_fd_pr__nfet_01v8[vdsat]
  let m_t = v(ptail) - @m.xpt.msky130_fd_pr__nfet_01v8[vdsat]
  meas tran pair_p min m_p from=$&t_from to=$&t_to
  meas tran pair_n min m_n from=$&t_from to=$&t_to
  meas tran tail min m_t from=$&t_from to=$&t_to
  meas tran src_low min v(pd_p) from=$&t_from to=$&t_to
  let pair = (pair_p + pair_n - abs(pair_p - pair_n))/2
  let pair_mv = 1e3*pair
  let tail_mv = 1e3*tail
  let src_mv = 1e3*src_low
  echo "pair_margin_{$mvpp}_mv = $&pair_mv"
  echo "tail_margin_{$mvpp}_mv = $&tail_mv"
  echo "source_low_{$mvpp}_mv = $&src_mv"
  let pair_worst = (pair_worst + pair - abs(pair_worst - pair))/2
  let tail_worst = (tail_worst + tail - abs(tail_worst - tail))/2
end

let margin_mv = 1e3*(pair_worst + tail_worst - abs(pair_worst - tail_worst))/2
echo "margin_mv = $&margin_mv"
.endc
.end
