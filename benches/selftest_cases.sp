* selftest_cases: self-test runs that a good test must fail
* ---------------------------------------------------------------------------
* selftest_cases.sp    LO stopped and a tone lost between the reads
* ---------------------------------------------------------------------------
* stuck: the LO stopped, both pins at their common mode with no swing, as
* when the tester's LO does not arrive. The AC coupling leaves every
* switch gate at its bias, the balanced quad passes almost none of the
* tone to the IF, and both reads must fail. lost: the nominal tone stops
* when bulk_en falls, so the second read must fail; it shows that the wait
* lets the detector fall from a pass. Both cases start from the held
* detector, released at t = 0. Each case is caught when its reads come out
* as stated, and {case}_margin_mv is how far its reads lie from the other
* outcome.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../ip/mixer.sp

.include fixture.sp

.control
* both at the nominal tone; lost stops it after 88 whole periods, at the
* bulk_en edge
set st_index = ( 1 2 )
set st_cases = ( stuck lost )
set st_emf   = ( 50m 50m )
set st_vpp   = ( 0 0.6 )
set st_stop  = ( 1 8u )
set st_want1 = ( 0 1 )
set st_want2 = ( 0 0 )
.endc
.include selftest_run.sp
.control
let stuck_caught = 0
if $st_on_stuck = 0
  if $st_off_stuck = 0
    let stuck_caught = 1
  end
end
let lost_caught = 0
if $st_on_lost = 1
  if $st_off_lost = 0
    let lost_caught = 1
  end
end
echo "stuck_caught = $&stuck_caught"
echo "lost_caught = $&lost_caught"
.endc
.end
