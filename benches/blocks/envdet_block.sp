envdet block bench, detector and comparator
* ---------------------------------------------------------------------------
* envdet_block.sp    Envelope detector and comparator block bench
* ---------------------------------------------------------------------------
* Run from the project root. Every case starts held (det_en low) and is
* released when its tone starts, as the self-test runs it; one case is
* released with no tone, one nominal case is never held. The threshold is
* printed as the 1 MHz amplitude per side where det_p - det_n crosses zero,
* with the nominal and low levels' margins to it in dB and in mV.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8

* The comparator resolves 1 mV only with tolerances tighter than the
* defaults, which let it decide on numerical error.
.options reltol=1e-4 vntol=1e-7

.include ip/envdet.sp
.include ip/strongarm.sp

* tone: amplitude per side, frequency, start
.param amp=0.1 ftone=1meg ton=1u
.param ithr=1.65u
* det_en level before the release at trel, as a fraction of vdd
.param den0=0 trel=1u

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
vdd   vdd  0 {vdd}
vcmp  vdd  vddc 0
vdet  vdd  vddd 0
iref  vdd  vbn 100u
xmb vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4
+ ad=2.9 as=4.35 pd=21.16 ps=31.74
ith   0 ith {ithr}

* ---------------------------------------------------------------------------
* Buffered IF, follower output impedance and IF loads
* ---------------------------------------------------------------------------
vsp sp 0 dc 0.55 sin(0.55 {amp}  {ftone} {ton}) ac 0.5
vsn sn 0 dc 0.55 sin(0.55 {-amp} {ftone} {ton}) ac 0.5 180
rsp sp if_p 200
rsn sn if_n 200
cip if_p 0 1p
cin if_n 0 1p
rlp if_p 0 10k
rln if_n 0 10k

* ---------------------------------------------------------------------------
* Comparator clock, 4 MHz from 1 kohm, strobes from 10 us; det_en from 1 kohm
* ---------------------------------------------------------------------------
vclk clks 0 pulse(0 {vdd} 10u 1n 1n 124n 250n)
rclk clks clk 1k
vden dens 0 pulse({den0*vdd} {vdd} {trel} 2n 2n 1 2)
rden dens det_en 1k

xdet if_p if_n ith det_p det_n vbn det_en vddd 0 envdet
xcmp det_p det_n clk q vddc 0 strongarm
* sequencer input
cq q 0 10f

* defined latch start, q low
.ic v(q)=0 v(xcmp.qb)={vdd}

.control
set num_threads=1
save det_p det_n q vdd i(vcmp) i(vdd) i(vdet) xdet.srect xdet.gp xdet.gn xdet.vbd

* nominal converted level per side at typical gain, V: the self-test's
* 50 mV EMF tone gives 278 mV differential at tt
let anom = 0.139
let alow = anom/3.1623
let a11 = anom*1.5668
* results, kept in the constant plot across runs
let fig = vector(28)
* release grid, 1.1 to 14 us, and the release error on it
let tg = vector(130)
let eg = vector(130)
* first-read levels, never held then released
let d7 = vector(2)
let k = 0
while k < 130
  let tg[k] = 1.1e-6 + k*0.1e-6
  let k = k + 1
end

* ---------------------------------------------------------------------------
* Threshold sweep at 1 MHz, amplitude per side in V
* ---------------------------------------------------------------------------
let alist = vector(10)
let alist[0] = 0.02
let alist[1] = 0.028
let alist[2] = 0.04
let alist[3] = 0.05
let alist[4] = 0.063
let alist[5] = 0.08
let alist[6] = 0.1
let alist[7] = 0.126
let alist[8] = 0.158
let alist[9] = 0.2
let dlist = vector(10)
let k = 0
while k < 10
  let a = alist[k]
  alterparam amp = $&a
  reset
  tran 2n 9u 0 10n
  let ddv = v(det_p) - v(det_n)
  meas tran dd avg ddv from=7u to=9u
  let dlist[k] = dd
  let amv = a*1000
  let dmv = dd*1000
  echo "sweep amp_mv $&amv det_diff_mv $&dmv"
  let k = k + 1
end

let k = 1
while k < 10
  if dlist[k-1] < 0
    if dlist[k] >= 0
      let fig[0] = alist[k-1] + (alist[k]-alist[k-1])*(0-dlist[k-1])/(dlist[k]-dlist[k-1])
    end
  end
  let k = k + 1
end

* ---------------------------------------------------------------------------
* Nominal level, then 10 dB below, comparator strobed from 10 us
* ---------------------------------------------------------------------------
alterparam amp = $&anom
reset
tran 2n 14u 0 10n
let ddv = v(det_p) - v(det_n)
meas tran ddnom avg ddv from=12u to=14u
meas tran qnom find v(q) at=13.9u
meas tran dp0 avg v(det_p) from=0.5u to=1u
meas tran dp1 avg v(det_p) from=8u to=10u
let dp90 = dp0 + 0.9*(dp1 - dp0)
let dp98 = dp0 + 0.98*(dp1 - dp0)
meas tran t90 when v(det_p)=$&dp90 rise=1
meas tran t98 when v(det_p)=$&dp98 rise=1
meas tran ileak avg i(vcmp) from=2u to=9.9u
meas tran itot avg i(vdd) from=2u to=9.9u
meas tran icmp avg i(vcmp) from=10u to=14u
meas tran vsr_min min v(xdet.srect) from=1u to=14u
meas tran rip_idle pp ddv from=8u to=10u
meas tran rip_strobed pp ddv from=12u to=14u
let gpv = v(xdet.gp) - v(xdet.vbd)
meas tran gpnom max gpv from=1u to=14u
let vs = v(vdd)
let fig[1] = ddnom
let fig[2] = qnom/vs[0]
let fig[3] = t90
let fig[4] = t98
let fig[5] = ileak
let fig[6] = itot*vs[0]
let fig[7] = icmp
let fig[8] = vsr_min
let fig[13] = rip_idle
let fig[23] = gpnom
let fig[14] = rip_strobed

alterparam amp = $&alow
reset
tran 2n 14u 0 10n
let ddv = v(det_p) - v(det_n)
meas tran ddlow avg ddv from=12u to=14u
meas tran qlow find v(q) at=13.9u
let vs = v(vdd)
let fig[9] = ddlow
let fig[10] = qlow/vs[0]

* ---------------------------------------------------------------------------
* Unconverted tone, 11 MHz at 3.9 dB over the nominal level
* ---------------------------------------------------------------------------
alterparam amp = $&a11
alterparam ftone = 11meg
reset
tran 1n 14u 0 10n
let ddv = v(det_p) - v(det_n)
meas tran dd11 avg ddv from=12u to=14u
let gpv = v(xdet.gp) - v(xdet.vbd)
meas tran gp11 max gpv from=1u to=14u
meas tran q11 find v(q) at=13.9u
let vs = v(vdd)
let fig[11] = dd11
let fig[12] = q11/vs[0]
let fig[24] = gp11

* ---------------------------------------------------------------------------
* Release with no tone and with the nominal tone, against never held
* ---------------------------------------------------------------------------
* Each case runs once released at 1 us from a held operating point and once
* with det_en high throughout; the release error is their difference. The
* self-test's first strobe comes 7 us after the release, and the error is
* read over the microsecond before it. Both runs are strobed alike.
foreach case 0 1
  if $case = 0
    alterparam amp = 0
  else
    alterparam amp = $&anom
  end
  alterparam ftone = 1meg
  foreach held 1 0
    alterparam den0 = $held
    reset
    tran 2n 14u 0 10n
    let ddv = v(det_p) - v(det_n)
    let gcm = (v(xdet.gp) + v(xdet.gn))/2 - v(xdet.vbd)
    meas tran dd7 avg ddv from=7u to=8u
    if $held = 1
      let d7[0] = dd7
    else
      let d7[1] = dd7
      meas tran gstep avg gcm from=1.1u to=1.3u
      meas tran idhold avg i(vdet) from=0.2u to=0.9u
      meas tran idrel avg i(vdet) from=3u to=9.9u
    end
    * detector difference on the release grid
    let k = 0
    while k < 130
      let tq = tg[k]
      meas tran ddq find ddv at=$&tq
      if $held = 1
        let eg[k] = ddq
      else
        let eg[k] = ddq - eg[k]
      end
      let k = k + 1
    end
  end
  * last grid time after which the error stays within 0.1 mV
  let tlast = 0
  let k = 0
  while k < 130
    if abs(eg[k]) > 1e-4
      let tlast = tg[k] - 1e-6
    end
    let k = k + 1
  end
  if $case = 0
    let fig[16] = d7[1] - d7[0]
    let fig[17] = tlast
    let fig[18] = gstep
    let fig[19] = idhold
    let fig[20] = idrel
  else
    let fig[21] = d7[1] - d7[0]
    let fig[22] = tlast
  end
end

* ---------------------------------------------------------------------------
* IF filter, released, gate difference over IF difference
* ---------------------------------------------------------------------------
* Its loss at 1 MHz against 300 kHz moves the threshold with the RC corner,
* and its loss at 11 MHz keeps an unconverted tone out.
alterparam den0 = 1
alterparam amp = 0
reset
ac lin 1 0.3meg 0.3meg
let fig[25] = real(db(v(xdet.f3p) - v(xdet.f3n)) - db(v(if_p) - v(if_n)))
ac lin 1 1meg 1meg
let fig[26] = real(db(v(xdet.f3p) - v(xdet.f3n)) - db(v(if_p) - v(if_n))) - fig[25]
ac lin 1 11meg 11meg
let fig[27] = real(db(v(xdet.f3p) - v(xdet.f3n)) - db(v(if_p) - v(if_n))) - fig[25]

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
* 11 MHz level as the 1 MHz amplitude that gives the same det_diff,
* clamped to the lowest sweep point, so the margin is then a lower bound
let fig[15] = alist[0]
let k = 1
while k < 10
  if dlist[k-1] < fig[11]
    if dlist[k] >= fig[11]
      let fig[15] = alist[k-1] + (alist[k]-alist[k-1])*(fig[11]-dlist[k-1])/(dlist[k]-dlist[k-1])
    end
  end
  let k = k + 1
end
let margin_11m_db = 20*log10(fig[0]/fig[15])
let det_diff_nom_mv = fig[1]*1000
let det_diff_low_mv = fig[9]*1000
let det_diff_11m_mv = fig[11]*1000
let q_nom = fig[2]
let q_low = fig[10]
let q_11m = fig[12]
let threshold_amp_mv = fig[0]*1000
let threshold_below_nom_db = 20*log10(anom/fig[0])
let threshold_above_low_db = 20*log10(fig[0]/alow)
let filter_1m_db = fig[26]
let filter_11m_db = fig[27]
let margin_mv = fig[1]*1000
if -fig[9]*1000 < margin_mv
  let margin_mv = -fig[9]*1000
end
let settle90_us = (fig[3] - 1e-6)*1e6
let settle98_us = (fig[4] - 1e-6)*1e6
let icmp_idle_na = fig[5]*1e9
let icmp_strobed_ua = fig[7]*1e6
let ripple_idle_mv = fig[13]*1000
let ripple_strobed_mv = fig[14]*1000
let power_det_uw = -fig[6]*1e6
let srect_min_v = fig[8]
let anom_mv = anom*1000
echo "anom_mv = $&anom_mv"
echo "det_diff_nom_mv = $&det_diff_nom_mv"
echo "det_diff_low_mv = $&det_diff_low_mv"
echo "threshold_amp_mv = $&threshold_amp_mv"
echo "threshold_below_nom_db = $&threshold_below_nom_db"
echo "threshold_above_low_db = $&threshold_above_low_db"
echo "margin_mv = $&margin_mv"
echo "filter_1m_db = $&filter_1m_db"
echo "filter_11m_db = $&filter_11m_db"
echo "q_nom = $&q_nom"
echo "q_low = $&q_low"
echo "det_diff_11m_mv = $&det_diff_11m_mv"
echo "q_11m = $&q_11m"
echo "margin_11m_db = $&margin_11m_db"
echo "settle90_us = $&settle90_us"
echo "settle98_us = $&settle98_us"
echo "ripple_idle_mv = $&ripple_idle_mv"
echo "ripple_strobed_mv = $&ripple_strobed_mv"
echo "icmp_idle_na = $&icmp_idle_na"
echo "icmp_strobed_ua = $&icmp_strobed_ua"
echo "power_det_uw = $&power_det_uw"
echo "srect_min_v = $&srect_min_v"
* the switch wells sit at vbd, so gp must stay well below a diode above it
let gp_above_vbd_mv = 1000*fig[23]
if fig[24] > fig[23]
  let gp_above_vbd_mv = 1000*fig[24]
end
echo "gp_above_vbd_mv = $&gp_above_vbd_mv"
let release_err_mv = fig[16]*1000
let release_settle_us = fig[17]*1e6
let release_step_cm_mv = fig[18]*1000
let release_err_nom_mv = fig[21]*1000
let release_settle_nom_us = fig[22]*1e6
let idet_held_ua = fig[19]*1e6
let idet_released_ua = fig[20]*1e6
echo "release_step_cm_mv = $&release_step_cm_mv"
echo "release_err_mv = $&release_err_mv"
echo "release_settle_us = $&release_settle_us"
echo "release_err_nom_mv = $&release_err_nom_mv"
echo "release_settle_nom_us = $&release_settle_nom_us"
echo "idet_held_ua = $&idet_held_ua"
echo "idet_released_ua = $&idet_released_ua"
.endc
.end
