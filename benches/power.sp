* power: supply power with bulk drive on, LO excluded
* ---------------------------------------------------------------------------
* power.sp    Supply power at both LO levels, from a transient
* ---------------------------------------------------------------------------
* The LO sources are outside the supply, so their power is excluded. The
* bench currents iref and ith are drawn from vdd and counted.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../ip/mixer.sp

.include fixture.sp

.control
set num_threads=1
save i(vdd) v(vdd)
let power_mw = 0

* average over 50 LO periods after 40 ns
foreach mvpp 400 600
  alterparam lo_vpp = {$mvpp/1000}
  reset
  tran 4p 60.5n 0 4p
  meas tran idd avg i(vdd) from=40n to=60.4918n
  meas tran vdd_level avg v(vdd) from=40n to=60.4918n
  let p_mw = -1e3*idd*vdd_level
  echo "power_{$mvpp}_mw = $&p_mw"
  let power_mw = (power_mw + p_mw + abs(power_mw - p_mw))/2
end
print power_mw
.endc
.end
