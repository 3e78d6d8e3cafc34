* powerup: well forward voltage as the bias comes up and goes down
* ---------------------------------------------------------------------------
* powerup.sp    Well forward voltage over supply and iref edges
* ---------------------------------------------------------------------------
* The record behind the pwell_forward_powerup row: supply ramps of 10 ns
* to 4 us from rest with iref ramping with them, iref switched on with the
* supply up, a supply dip, and a 10 ns ramp under the running LO. Every
* case starts from the operating point with the LO common mode on its
* pins. The forward voltage of a well is its level less the lowest of d_p,
* d_n, out_p and out_n; the dip case counts from the dip alone.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../ip/mixer.sp

.include fixture.sp

.control
set num_threads=1
save v(xdut.pw_p) v(xdut.pw_n) v(xdut.xcore.d_p) v(xdut.xcore.d_n) v(xdut.out_p) v(xdut.out_n)

let vfwd_max = -1

* cases: ramps of 20, 10, 100 and 300 ns; iref on in 10 and 100 ns; a dip
* to zero in 100 ns and back in 100 ns; a 10 ns ramp under a 600 mVpp LO;
* ramps of 600 ns, 1 us and 4 us
set ramp_list  = ( 1    1    1     1     0    0     1    1    1     1    1    )
set tramp_list = ( 20n  10n  100n  300n  20n  20n   20n  10n  600n  1u   4u   )
set off_list   = ( 0    0    0     0     1    1     0    0    0     0    0    )
set tiref_list = ( 1n   1n   1n    1n    10n  100n  1n   1n   1n    1n   1n   )
set dip_list   = ( 0    0    0     0     0    0     1    0    0     0    0    )
set vpp_list   = ( 0    0    0     0     0    0     0    0.6  0     0    0    )
set from_list  = ( 0    0    0     0     0    0     1.5u 0    0     0    0    )
set tdip_list  = ( 10u  10u  10u   10u   10u  10u   1.5u 10u  10u   10u  10u  )

foreach n 1 2 3 4 5 6 7 8 9 10 11
  alterparam ramp = $ramp_list[$n]
  alterparam t_ramp = $tramp_list[$n]
  alterparam iref_off = $off_list[$n]
  alterparam t_iref_on = 20n
  alterparam t_iref = $tiref_list[$n]
  alterparam dip = $dip_list[$n]
  alterparam t_dip = $tdip_list[$n]
  alterparam lo_vpp = $vpp_list[$n]
  reset
  if $n = 8
    tran 4p 500n 0 4p
  else
    if $n > 8
      tran 1n 6u 0 1n
    else
      tran 0.5n 2.5u 0 0.5n
    end
  end

  * forward voltage against the lowest switch terminal
  let d_low = (v(xdut.xcore.d_p) + v(xdut.xcore.d_n) - abs(v(xdut.xcore.d_p) - v(xdut.xcore.d_n)))/2
  let out_low = (v(xdut.out_p) + v(xdut.out_n) - abs(v(xdut.out_p) - v(xdut.out_n)))/2
  let src_low = (d_low + out_low - abs(d_low - out_low))/2
  let fwd_p = v(xdut.pw_p) - src_low
  let fwd_n = v(xdut.pw_n) - src_low
  meas tran fwd_p_max max fwd_p from=$from_list[$n]
  meas tran fwd_n_max max fwd_n from=$from_list[$n]
  let fwd = (fwd_p_max + fwd_n_max + abs(fwd_p_max - fwd_n_max))/2
  echo "vfwd_case$n = $&fwd"
  let vfwd_max = (vfwd_max + fwd + abs(vfwd_max - fwd))/2
end

print vfwd_max
.endc
.end
