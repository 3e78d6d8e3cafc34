ifbuf two-tone bench: sink headroom at the -30 dBm two-tone IF
* ---------------------------------------------------------------------------
* ifbuf_twotone.sp    IF buffer sink headroom under a two-tone IF
* ---------------------------------------------------------------------------
* Quad drains as in the block bench, with two differential IF tones at 1.8
* and 2.2 MHz. Each tone's differential IF amplitude is the mixer's gain
* times vgate, the gate amplitude of one -30 dBm tone at the port (20 mV of
* differential EMF times the port-to-gate gain). The gain is g_db, the
* corner's gain from the gates to the IF, scaled by the ratio of the
* block's load to a bench copy of it, so that a load drawn at another size
* carries its own gain. The tone currents come from an AC run of the
* block, then one transient corrects them for compression.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../../ip/models/junctions.spice
.include ../../ip/ifbuf.sp

* conditions
* ss_cold, schematic: gain_lo600 9.60 dB (gain bench), port-to-gate
* gain 6.45 dB (model bench); other corners set with --at
.param idc=0.8m
.param g_db=9.6
.param vgate=42.0m
.param ilo=100u
.param flo=2.44g
* tones; the p side peaks with both tones in phase at tpk, the n side at
* tpk - 2.5 us, and the tone sum is zero at t = 0
.param f1=1.8meg f2=2.2meg tpk=3.125u
.param ph1={90 - 360*f1*tpk} ph2={90 - 360*f2*tpk}

* supplies
vdd     vdd    0   {vdd}
vddbuf  vddbuf vdd 0
vssbuf  vssbuf 0   0

* bias copy, as in gm
iref  vdd vbn 100u
xmb   vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2
+ ad=2.9 as=5.8 pd=20.58 ps=41.16
cbn   vbn 0 1p

* quad drains: the switches' 0.8 mA and unit AC, 2.44 GHz differential
iq_p  out_p 0 dc {idc} ac 1
iq_n  out_n 0 dc {idc} ac 1 180
ilo_p out_p 0 dc 0 sin(0 {ilo} {flo} 0 0 0)
ilo_n out_n 0 dc 0 sin(0 {-ilo} {flo} 0 0 0)
* quad drain junctions and wiring, estimate
cq_p  out_p 0 50f
cq_n  out_n 0 50f

* IF tones, 1 V each, into the drains through transconductances set
* to the tone currents by the control section
vt1   t1 0 dc 0 sin(0 1 {f1} 0 0 {ph1})
vt2   t2 0 dc 0 sin(0 1 {f2} 0 0 {ph2})
gt1_p out_p 0 t1 0 0
gt1_n out_n 0 t1 0 0
gt2_p out_p 0 t2 0 0
gt2_n out_n 0 t2 0 0

xbuf  out_p out_n if_p if_n vbn vddbuf vssbuf ifbuf

* IF loads
rl_p  if_p 0 10k
cl_p  if_p 0 1p
rl_n  if_n 0 10k
cl_n  if_n 0 1p

* load copy, for the gain scaling
xrref vdd rref 0 sky130_fd_pr__res_high_po w=2.85 l=4.65
irref rref 0 {idc}

* parameters as node voltages, for the control section
vp_gdb  p_gdb  0 {g_db}
vp_vg   p_vg   0 {vgate}
vp_f1   p_f1   0 {f1}
vp_f2   p_f2   0 {f2}

.control
set num_threads=1
save v(vdd) v(out_p) v(out_n) v(if_p) v(if_n) v(rref)
+ v(p_gdb) v(p_vg) v(p_f1) v(p_f2)

* load against its copy, gain and tone amplitude
op
let r_load_ohm = (v(vdd) - v(out_p))/@iq_p[dc]
let r_ref_ohm  = (v(vdd) - v(rref))/@irref[dc]
let gain_db    = v(p_gdb) + 20*log10(r_load_ohm/r_ref_ohm)
let vif_tone   = 10^(gain_db/20)*v(p_vg)
let f1 = v(p_f1)
let f2 = v(p_f2)
set r_load_ohm = "$&r_load_ohm"
set r_ref_ohm  = "$&r_ref_ohm"
set gain_db    = "$&gain_db"
set vif_tone   = "$&vif_tone"
set f1 = "$&f1"
set f2 = "$&f2"

* differential transimpedance at each tone
ac lin 1 $f1 $f1
let it1 = $vif_tone/mag(v(if_p) - v(if_n))
set it1 = "$&it1"
ac lin 1 $f2 $f2
let it2 = $vif_tone/mag(v(if_p) - v(if_n))
set it2 = "$&it2"
alter @gt1_p[gain] =  $it1
alter @gt1_n[gain] = -$it1
alter @gt2_p[gain] =  $it2
alter @gt2_n[gain] = -$it2

* one period of the tone pair, 5 us, after 0.5 us of settling
* The first run's tone amplitudes correct the currents of the second.
repeat 2
  set it1_run = $it1
  set it2_run = $it2
  tran 20p 5.5u 0 20p
  let vifd = v(if_p) - v(if_n)
  let w1 = 2*pi*$f1*time
  let w2 = 2*pi*$f2*time
  let c1 = vifd*cos(w1)
  let s1 = vifd*sin(w1)
  let c2 = vifd*cos(w2)
  let s2 = vifd*sin(w2)
  meas tran ic1 integ c1 from=0.5u to=5.5u
  meas tran is1 integ s1 from=0.5u to=5.5u
  meas tran ic2 integ c2 from=0.5u to=5.5u
  meas tran is2 integ s2 from=0.5u to=5.5u
  let a1 = 2/5u*sqrt(ic1^2 + is1^2)
  let a2 = 2/5u*sqrt(ic2^2 + is2^2)
  let it1 = $it1*$vif_tone/a1
  let it2 = $it2*$vif_tone/a2
  set it1 = "$&it1"
  set it2 = "$&it2"
  alter @gt1_p[gain] =  $it1
  alter @gt1_n[gain] = -$it1
  alter @gt2_p[gain] =  $it2
  alter @gt2_n[gain] = -$it2
end

* headroom, levels and third-order products of the last run
meas tran vifp_min min v(if_p) from=0 to=5.5u
meas tran vifn_min min v(if_n) from=0 to=5.5u
meas tran vifp_dc  avg v(if_p) from=0.5u to=5.5u
meas tran vifn_dc  avg v(if_n) from=0.5u to=5.5u
meas tran vout_dc  avg v(out_p) from=0.5u to=5.5u
let w3 = 2*pi*(2*$f1 - $f2)*time
let w4 = 2*pi*(2*$f2 - $f1)*time
let c3 = vifd*cos(w3)
let s3 = vifd*sin(w3)
let c4 = vifd*cos(w4)
let s4 = vifd*sin(w4)
meas tran ic3 integ c3 from=0.5u to=5.5u
meas tran is3 integ s3 from=0.5u to=5.5u
meas tran ic4 integ c4 from=0.5u to=5.5u
meas tran is4 integ s4 from=0.5u to=5.5u
let a3 = 2/5u*sqrt(ic3^2 + is3^2)
let a4 = 2/5u*sqrt(ic4^2 + is4^2)

let vsink_min     = min(vifp_min, vifn_min)
let vif_tone_mv   = $vif_tone*1e3
let vif_tone1_mv  = a1*1e3
let vif_tone2_mv  = a2*1e3
let itone1_ua     = $it1_run*1e6
let itone2_ua     = $it2_run*1e6
let im3_dbc       = 20*log10(max(a3, a4)/min(a1, a2))
echo "r_load_ohm = $r_load_ohm"
echo "r_ref_ohm = $r_ref_ohm"
echo "gain_db = $gain_db"
echo "itone1_ua = $&itone1_ua"
echo "itone2_ua = $&itone2_ua"
echo "vif_tone_mv = $&vif_tone_mv"
echo "vif_tone1_mv = $&vif_tone1_mv"
echo "vif_tone2_mv = $&vif_tone2_mv"
echo "im3_dbc = $&im3_dbc"
echo "vout_dc = $&vout_dc"
echo "vifp_dc = $&vifp_dc"
echo "vifn_dc = $&vifn_dc"
echo "vsink_min = $&vsink_min"
.endc
.end
