* selftest_cases: self-test runs that a good test must fail
* ---------------------------------------------------------------------------
* selftest_cases.sp    Stuck LO and a tone lost between the reads
* ---------------------------------------------------------------------------
* stuck: the LO held at its own peak towards lo_p, as with lo_n shorted
* low. The quad then amplifies the 11 MHz tone without converting it, and
* both reads must fail. lost: the nominal tone stops when bulk_en falls, so
* the second read must fail; it shows that the wait lets the detector fall
* from a pass. Both cases start from the held detector, released at t = 0.
* Each case is caught when its reads come out as stated.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../ip/mixer.sp

.include fixture.sp

.control
* lost stops the tone after 88 whole periods, at the bulk_en edge
set st_index = ( 1 2 )
set st_cases = ( stuck lost )
set st_emf   = ( 70m 70m )
set st_skew  = ( 0.15 0 )
set st_vpp   = ( 0 0.6 )
set st_stop  = ( 1 8u )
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
