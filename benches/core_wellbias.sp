* core_wellbias: peak p-well-to-source forward voltage of the drawn core
* ---------------------------------------------------------------------------
* core_wellbias.sp    Core well forward bias over LO levels and toggles
* ---------------------------------------------------------------------------
* The core alone, driven by the LO and loaded by the ifbuf schematic, with
* the well junctions of ip/wells.sp. Each case is one transient; the
* forward voltage of a well is its level less the lowest of d_p, d_n,
* out_p and out_n, taken over the whole run, so the LO start and each
* bulk_en edge count. The last two cases bring the bias up under a static
* LO common mode: a 20 ns supply ramp from rest with iref ramping with it,
* and iref switched on over 100 ns with the supply up.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../ip/models/junctions.spice
.include ../ip/core.sp
.include ../ip/wells.sp
.include ../ip/ifbuf.sp

* conditions
.param lo_vpp=0.6 lo_cm=1.25 f_lo=2.44e9 lo_delay=0
.param bulk_a=1 bulk_b=1 t_toggle=1
.param ramp=0 t_ramp=20n iref_off=0 t_iref_on=20n t_iref=100n

* supply and reference, ramped from zero in the last two cases
vdd   vdd 0 pwl(0 {(1-ramp)*vdd} {t_ramp} {vdd})
iref  vdd iref pwl(0 {(1-ramp)*(1-iref_off)*100u} {t_ramp} {(1-iref_off)*100u}
+ {t_ramp+t_iref_on} {(1-iref_off)*100u} {t_ramp+t_iref_on+t_iref} 100u)

* LO, 50 ohm per side
vlo_p lo_p_s 0 sin({lo_cm} {lo_vpp/4} {f_lo} {lo_delay} 0 0)
vlo_n lo_n_s 0 sin({lo_cm} {lo_vpp/4} {f_lo} {lo_delay} 0 180)
rlo_p lo_p_s lo_p 50
rlo_n lo_n_s lo_n 50

* RF port at rest, 25 ohm a half
rrf_p rf_p 0 25
rrf_n rf_n 0 25

* bulk_en steps from bulk_a to bulk_b at t_toggle, through 1 kohm
vben  ben_s 0 pwl(0 {bulk_a*vdd} {t_toggle} {bulk_a*vdd} {t_toggle+1n} {bulk_b*vdd})
rben  ben_s bulk_en 1k

xcore  rf_p rf_n lo_p lo_n out_p out_n iref bulk_en pw_p pw_n vdd 0 core
xwells pw_p pw_n vdd 0 wells
xifbuf out_p out_n if_p if_n iref vdd 0 ifbuf

* IF load
cif_p if_p 0 1p
cif_n if_n 0 1p
rif_p if_p 0 10k
rif_n if_n 0 10k

.control
set num_threads=1
save v(pw_p) v(pw_n) v(xcore.d_p) v(xcore.d_n) v(out_p) v(out_n)

let vfwd_max = -1
let vfwd_powerup = -1

* cases: 400 and 600 mVpp on, LO start, bulk_en off and on at each level,
* supply ramp, iref enable
set vpp_list   = ( 0.4  0.6  0.6  0.4  0.4  0.6  0.6  0    0    )
set delay_list = ( 0    0    20n  0    0    0    0    0    0    )
set a_list     = ( 1    1    1    1    0    1    0    1    1    )
set b_list     = ( 1    1    1    0    1    0    1    1    1    )
set tog_list   = ( 1    1    1    40n  40n  40n  40n  1    1    )
set ramp_list  = ( 0    0    0    0    0    0    0    1    0    )
set off_list   = ( 0    0    0    0    0    0    0    0    1    )

foreach n 1 2 3 4 5 6 7 8 9
  alterparam lo_vpp = $vpp_list[$n]
  alterparam lo_delay = $delay_list[$n]
  alterparam bulk_a = $a_list[$n]
  alterparam bulk_b = $b_list[$n]
  alterparam t_toggle = $tog_list[$n]
  alterparam ramp = $ramp_list[$n]
  alterparam iref_off = $off_list[$n]
  reset
  if $n > 7
    tran 0.5n 1.2u 0 0.5n
  else
    tran 4p 80n 0 4p
  end

  * forward voltage of both wells against the lowest switch terminal
  let d_low = (v(xcore.d_p) + v(xcore.d_n) - abs(v(xcore.d_p) - v(xcore.d_n)))/2
  let out_low = (v(out_p) + v(out_n) - abs(v(out_p) - v(out_n)))/2
  let src_low = (d_low + out_low - abs(d_low - out_low))/2
  let fwd_p = v(pw_p) - src_low
  let fwd_n = v(pw_n) - src_low
  meas tran fwd_p_max max fwd_p
  meas tran fwd_n_max max fwd_n
  let fwd = (fwd_p_max + fwd_n_max + abs(fwd_p_max - fwd_n_max))/2
  echo "vfwd_case$n = $&fwd"
  let vfwd_max = (vfwd_max + fwd + abs(vfwd_max - fwd))/2
  if $n > 7
    let vfwd_powerup = (vfwd_powerup + fwd + abs(vfwd_powerup - fwd))/2
  end

  * well swing over the last 10 ns with the drive on
  if $n = 2
    meas tran well_pp pp v(pw_p) from=70e-9 to=80e-9
    let well_pp_mv = 1e3*well_pp
    echo "well_pp_600_mv = $&well_pp_mv"
  end
end

print vfwd_max vfwd_powerup
.endc
.end
