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
* detector, released by the sequencer. Each case is caught when its reads
* come out as stated (for lost, with the tone stopped within 20 ns of the
* bulk_en edge), and {case}_margin_mv is how far its reads lie from the
* other outcome. seq_stuck_caught and seq_lost_caught are the same from
* the sequencer's own reads.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../ip/mixer.sp

.include fixture.sp

.control
* both at the nominal tone; lost stops it at the bulk_en edge, 9.5 us from
* its start, on a zero crossing of the tone
set st_index = ( 1 2 )
set st_cases = ( stuck lost )
set st_emf   = ( 50m 50m )
set st_vpp   = ( 0 0.6 )
set st_stop  = ( 1 9.5u )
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
let stop_gap = abs($st_t_bulk_lost - 9.5)
let lost_caught = 0
if $st_on_lost = 1
  if $st_off_lost = 0
    if stop_gap < 0.02
      let lost_caught = 1
    end
  end
end
let seq_stuck_caught = 0
if $st_seq_on_stuck = 0
  if $st_seq_off_stuck = 0
    let seq_stuck_caught = $st_seq_done_stuck
  end
end
let seq_lost_caught = 0
if $st_seq_on_lost = 1
  if $st_seq_off_lost = 0
    if stop_gap < 0.02
      let seq_lost_caught = $st_seq_done_lost
    end
  end
end
echo "stuck_caught = $&stuck_caught"
echo "lost_caught = $&lost_caught"
echo "seq_stuck_caught = $&seq_stuck_caught"
echo "seq_lost_caught = $&seq_lost_caught"
.endc
.end
