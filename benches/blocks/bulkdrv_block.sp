bulkdrv block bench: well phase, swing and forward voltage
* ---------------------------------------------------------------------------
* bulkdrv_block.sp    Bulk drivers on the quad, 2.44 GHz and 10 MHz
* ---------------------------------------------------------------------------
* The quad carries its own LO coupling caps and gate resistors, so its
* gates rest at vlob as in the mixer. vlob and the iref diode come from a
* gm cell used for its replica alone: its pair drains sit on vdd and its
* inputs at ground, while bench current sources stand in for the pair at
* the quad. The drivers' bias mirrors that iref diode, as in the core.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param lo_cm=1.25
.param f_lo=2.44e9

.include ../../ip/models/junctions.spice
.include ip/gm.sp
.include ip/quad.sp
.include ip/bulkdrv.sp
.include ip/drvbias.sp
.include ip/wells.sp

* supplies
* The drivers and their bias have supply sources of their own, so that
* their currents can be read apart from the bench's.
vdd   vdd 0     {vdd}
vdrv  vdd vddbd dc 0
vdrb  vdd vddbb dc 0
ven   en_s 0    {vdd}
ren   en_s en   1k

* LO, 50 ohm per side
vlop  lop_s 0 sin({lo_cm} 0.1 {f_lo} 0 0 0)
vlon  lon_s 0 sin({lo_cm} 0.1 {f_lo} 0 0 180)
rlop  lop_s lo_p 50
rlon  lon_s lo_n 50

* switch-gate bias from the replica in gm
iref  vdd iref 100u
xbias 0 0 vdd vdd bg_p bg_n btail bvg iref vlob vdd 0 gm

* transconductor drains
* 0.4 mA a side: the transconductor bleeds the rest of its current past
* the quad.
isp   d_p 0 dc 0.4m
isn   d_n 0 dc 0.4m
* estimated drain capacitance of the transconductor pair
cgm_p d_p 0 40f
cgm_n d_n 0 40f

* mixer loads, as in ifbuf
xrlp  vdd out_p 0 sky130_fd_pr__res_high_po w=2.85 l=9.3
xrln  vdd out_n 0 sky130_fd_pr__res_high_po w=2.85 l=9.3

* device under test
xdb   iref nb vddbb 0 drvbias
xbd_p lo_p pw_p d_p d_n en nb vddbd 0 bulkdrv
xbd_n lo_n pw_n d_p d_n en nb vddbd 0 bulkdrv
xquad d_p d_n lo_p lo_n out_p out_n pw_p pw_n vlob vdd 0 quad

* well junctions of the drawn core
xwells pw_p pw_n vdd 0 wells

.control
set num_threads=1
save lo_p pw_p pw_n d_p d_n xbd_p.o2 vdrv#branch vdrb#branch out_p out_n
let pi2 = 2*3.14159265358979
let fl = 2.44e9
let per = 1/fl

* 2.44 GHz at 400 and 600 mVpp differential
foreach amp 0.1 0.15
  alter @vlop[sin] = [ 1.25 $amp 2.44e9 0 0 0 ]
  alter @vlon[sin] = [ 1.25 $amp 2.44e9 0 0 180 ]
  tran 2p 41n 0 4p
  linearize lo_p pw_p pw_n d_p d_n xbd_p.o2 vdrv#branch vdrb#branch
  let tend = time[length(time)-1]
  let win = time gt (tend - 10*per)
  let nwin = mean(win)
  let cw = win*cos(pi2*fl*time)
  let sw = win*sin(pi2*fl*time)
  let lo_re = 2*mean(v(lo_p)*cw)/nwin
  let lo_im = -2*mean(v(lo_p)*sw)/nwin
  let pw_re = 2*mean(v(pw_p)*cw)/nwin
  let pw_im = -2*mean(v(pw_p)*sw)/nwin
  let o2_re = 2*mean(v(xbd_p.o2)*cw)/nwin
  let o2_im = -2*mean(v(xbd_p.o2)*sw)/nwin
  let o2_half = sqrt(o2_re^2 + o2_im^2)
  let dphi = (atan(pw_im/pw_re) + pi2/2*(pw_re lt 0)) - (atan(lo_im/lo_re) + pi2/2*(lo_re lt 0))
  let dphi_deg = dphi*360/pi2
  let dphi_deg = dphi_deg - 360*(dphi_deg gt 180) + 360*(dphi_deg le -180)
  let half = sqrt(pw_re^2 + pw_im^2)
  let smin = (v(d_p) + v(d_n))/2 - abs(v(d_p) - v(d_n))/2
  let vf = vecmax(win*(v(pw_p) - smin) + (win - 1)*10)
  let vfn = vecmax(win*(v(pw_n) - smin) + (win - 1)*10)
  let vf = vf*(vf ge vfn) + vfn*(vfn gt vf)
  let idrv = 1e6*mean(win*i(vdrv))/nwin
  let ibias = 1e6*mean(win*i(vdrb))/nwin
  let itot = idrv + ibias
  let mvpp = 4000*$amp
  * kept as strings, since each run's vectors stay in its own plot
  if $amp = 0.1
    set vf_400 = "$&vf"
  else
    set vf_600 = "$&vf"
    set drv_600 = "$&o2_half"
  end
  echo "lo_mvpp = $&mvpp"
  echo "phase_err_deg_$&mvpp = $&dphi_deg"
  let dphi_abs = abs(dphi_deg)
  echo "phase_err_abs_deg_$&mvpp = $&dphi_abs"
  echo "well_half_swing_$&mvpp = $&half"
  echo "drv_half_swing_$&mvpp = $&o2_half"
  echo "vfwd_max_$&mvpp = $&vf"
  echo "drv_current_ua_$&mvpp = $&idrv"
  echo "bias_current_ua_$&mvpp = $&ibias"
  echo "drv_bias_current_ua_$&mvpp = $&itot"
end

* 10 MHz self-test LO at 600 mVpp
alter @vlop[sin] = [ 1.25 0.15 10e6 0 0 0 ]
alter @vlon[sin] = [ 1.25 0.15 10e6 0 0 180 ]
tran 50p 300n 0 50p
let win = time gt 200n
let o2 = v(xbd_p.o2)
let o2max = vecmax(win*o2 + (win - 1)*10)
let o2min = -vecmax(-win*o2 + (win - 1)*10)
let swing = o2max - o2min
let smin = (v(d_p) + v(d_n))/2 - abs(v(d_p) - v(d_n))/2
let vf = vecmax(win*(v(pw_p) - smin) + (win - 1)*10)
let vfn = vecmax(win*(v(pw_n) - smin) + (win - 1)*10)
let vf = vf*(vf ge vfn) + vfn*(vfn gt vf)
echo "swing_10m = $&swing"
echo "vfwd_max_10m = $&vf"

* driver output at 10 MHz against 2.44 GHz, both at 600 mVpp
let rejection = 20*log10(2*$drv_600/swing)
echo "rejection_10m_db = $&rejection"

* worst of the three runs
let vf_a = $vf_400
let vf_b = $vf_600
let vf_ab = (vf_a + vf_b + abs(vf_a - vf_b))/2
let vf_worst = (vf_ab + vf + abs(vf_ab - vf))/2
echo "vfwd_max = $&vf_worst"
.endc

.end
