* wellbias: peak p-well-to-source forward voltage in every mode
* ---------------------------------------------------------------------------
* wellbias.sp    Well forward bias over LO levels, starts and toggles
* ---------------------------------------------------------------------------
* Each case is one transient. The forward voltage of a well is its level
* less the lowest of d_p, d_n, out_p and out_n, taken over the whole run,
* so the LO start and every bulk_en edge are inside it. The last two cases
* bring the bias up with the LO common mode already on its pins: a 20 ns
* supply ramp from rest with iref ramping with it, and iref switched on
* over 100 ns with the supply up. Both start from the operating point with
* the supply or iref at zero.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../ip/mixer.sp

.include fixture.sp

.control
set num_threads=1
* bulk driver net from the core's own instance name, which the sign-off
* renames with the core's other nets when the core is extracted
set bd_p = xcore.xbd_p.
save v(xdut.pw_p) v(xdut.pw_n) v(xdut.xcore.d_p) v(xdut.xcore.d_n) i(vdd)
+ v(xdut.out_p) v(xdut.out_n) v(xdut.{$bd_p}o2)

* RF at -20 dBm is 63 mV of differential EMF amplitude, 31.6 mV a half
let vfwd_max = -1
let vfwd_powerup = -1
let idd_10m = 0
let well_pp_10m = 0
let drv_swing_10m_mv = 0

* cases: 400 and 600 mVpp with RF, LO start, bulk_en off and on, no LO,
* the 10 MHz self-test LO, supply ramp, iref enable
set f_list     = ( 2.44e9 2.44e9 2.44e9 2.44e9 2.44e9 2.44e9 10e6  2.44e9 2.44e9 )
set vpp_list   = ( 0.4    0.6    0.6    0.6    0.6    0      0.6   0      0      )
set rf_list    = ( 31.6m  31.6m  0      0      0      0      0     0      0      )
set delay_list = ( 0      0      20n    0      0      0      0     0      0      )
set a_list     = ( 1      1      1      1      0      1      1     1      1      )
set b_list     = ( 1      1      1      0      1      1      1     1      1      )
set tog_list   = ( 1      1      1      40n    40n    1      1     1      1      )
set stop_list  = ( 100n   100n   100n   100n   100n   60n    400n  1.2u   1.2u   )
set ramp_list  = ( 0      0      0      0      0      0      0     1      0      )
set off_list   = ( 0      0      0      0      0      0      0     0      1      )

foreach n 1 2 3 4 5 6 7 8 9
  alterparam f_lo = $f_list[$n]
  alterparam f_rf = $f_list[$n]
  alterparam lo_vpp = $vpp_list[$n]
  alterparam rf_emf = $rf_list[$n]
  alterparam lo_delay = $delay_list[$n]
  alterparam bulk_a = $a_list[$n]
  alterparam bulk_b = $b_list[$n]
  alterparam t_toggle = $tog_list[$n]
  alterparam ramp = $ramp_list[$n]
  alterparam t_ramp = 20n
  alterparam iref_off = $off_list[$n]
  alterparam t_iref_on = 20n
  alterparam t_iref = 100n
  let t_stop = $stop_list[$n]
  reset
  if $n = 7
    tran 100p $&t_stop 0 100p
  else
    if $n > 7
      tran 0.5n $&t_stop 0 0.5n
    else
      tran 4p $&t_stop 0 4p
    end
  end

  * forward voltage of both wells against the lowest switch terminal
  let d_low = (v(xdut.xcore.d_p) + v(xdut.xcore.d_n) - abs(v(xdut.xcore.d_p) - v(xdut.xcore.d_n)))/2
  let out_low = (v(xdut.out_p) + v(xdut.out_n) - abs(v(xdut.out_p) - v(xdut.out_n)))/2
  let src_low = (d_low + out_low - abs(d_low - out_low))/2
  let fwd_p = v(xdut.pw_p) - src_low
  let fwd_n = v(xdut.pw_n) - src_low
  meas tran fwd_p_max max fwd_p
  meas tran fwd_n_max max fwd_n
  let fwd = (fwd_p_max + fwd_n_max + abs(fwd_p_max - fwd_n_max))/2
  echo "vfwd_case$n = $&fwd"
  let vfwd_max = (vfwd_max + fwd + abs(vfwd_max - fwd))/2
  if $n > 7
    let vfwd_powerup = (vfwd_powerup + fwd + abs(vfwd_powerup - fwd))/2
  end

  * supply current, last 20 ns or the last two 10 MHz periods
  let t_from = t_stop - 20e-9
  if $n = 7
    let t_from = t_stop - 200e-9
  end
  meas tran idd avg i(vdd) from=$&t_from to=$&t_stop
  let idd_ma = -1e3*idd
  echo "idd_case{$n}_ma = $&idd_ma"
  if $n = 7
    meas tran well_pp pp v(xdut.pw_p) from=100e-9 to=$&t_stop
    let well_pp_10m = 1e3*well_pp
    meas tran drv_pp pp v(xdut.{$bd_p}o2) from=100e-9 to=$&t_stop
    let drv_swing_10m_mv = 1e3*drv_pp
    let idd_10m = idd_ma
  end
end

print vfwd_max vfwd_powerup well_pp_10m drv_swing_10m_mv idd_10m
.endc
.end
