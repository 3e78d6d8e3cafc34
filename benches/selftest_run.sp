* ---------------------------------------------------------------------------
* selftest_run.sp    One continuous on-then-off self-test transient per case
* ---------------------------------------------------------------------------
* Shared by the self-test decks. For each index in $st_index, $st_cases
* names the case and the lists give the tone EMF per half, the LO swing,
* the time the tone stops and the outcome each read must give (1 pass,
* 0 fail). The bulk drive is on until t_toggle and off after it, as the
* sequencer runs it.
*
* Timing that the sequencer must give, in a 4 MHz strobe clock:
*   det_en high as the tone and LO are stable, then 28 periods (7 us) of
*   settling, 4 strobes
*   bulk_en low at 8 us, then 28 periods again, 4 strobes
* A read passes when all four strobes give q high and fails when none does;
* a split read is neither and counts against the case. The operating point
* is the held detector, and det_en rises at t = 0 with the tone and LO, so
* the whole 7 us wait runs released.
*
* Margin of a read: det_p - det_n before its strobes where it must pass,
* its negative where it must fail. {case}_margin_mv is the least over the
* case's two reads; the comparator's offset has to stay inside it.

* tester conditions: 10 MHz LO at 600 mVpp, 11 MHz tone, det_en high at
* t = 0 with a 2 ns edge, bulk_en low at 8 us, strobes from 7 us and 15 us
.param f_lo=10e6 lo_vpp=0.6 f_rf=11e6
.param det_a=0 det_b=1 t_det=0 tr_det=2n
.param t_toggle=8u bulk_a=1 bulk_b=0
.param clk_v={vdd} f_clk=4e6 n_clk=4 clk_delay=7u clk_delay2=15u

.control
set num_threads=1
save v(if_p) v(if_n) v(cmp_q) v(xdut.det_p) v(xdut.det_n) v(vdd)
+ v(xdut.xcore.g_p) v(xdut.xcore.g_n)

* timing, s
let t_read1 = 7e-6
let t_read2 = 15e-6
let t_end = 16e-6
let t_per = 0.25e-6
* IF lock-in over one 1 MHz period, a whole number of LO and tone periods
let w_if = 2*pi*1e6

foreach n $st_index
  set c = $st_cases[$n]
  alterparam rf_emf = $st_emf[$n]
  alterparam lo_vpp = $st_vpp[$n]
  alterparam rf_stop = $st_stop[$n]
  reset
  tran 2n $&t_end 0 2n
  meas tran vdd_level avg v(vdd) from=0 to=1e-6

  let vif = v(if_p) - v(if_n)
  let vgate = v(xdut.xcore.g_p) - v(xdut.xcore.g_n)
  let ddet = v(xdut.det_p) - v(xdut.det_n)
  let if_c = vif*cos(w_if*time)
  let if_s = vif*sin(w_if*time)

  * detector difference and comparator output, for the datasheet's plot
  set wr_singlescale
  set wr_vecnames
  let det_diff_mv = 1e3*ddet
  let q_v = v(cmp_q)
  wrdata st_{$c}.dat det_diff_mv q_v

  foreach rd 1 2
    if $rd = 1
      let t_r = t_read1
      set want = $st_want1[$n]
    else
      let t_r = t_read2
      set want = $st_want2[$n]
    end
    let t_a = t_r - 1e-6

    * analog levels before the strobes
    meas tran det_mv avg ddet from=$&t_a to=$&t_r
    meas tran ifc integ if_c from=$&t_a to=$&t_r
    meas tran ifs integ if_s from=$&t_a to=$&t_r
    meas tran gate_pp pp vgate from=$&t_a to=$&t_r
    let if_amp = 2e3*sqrt(ifc^2 + ifs^2)/1e-6
    let gate_amp = 1e3*gate_pp/2
    let det_mv = 1e3*det_mv
    if $want = 1
      let read_margin = det_mv
    else
      let read_margin = -det_mv
    end

    * four strobes, q read just before each clock falls
    let hits = 0
    foreach s 0 1 2 3
      let t_q = t_r + ($s + 0.45)*t_per
      meas tran q_now find v(cmp_q) at=$&t_q
      if q_now > vdd_level/2
        let hits = hits + 1
      end
    end
    echo "{$c}_det_diff_mv_{$rd} = $&det_mv"
    echo "{$c}_if_amp_mv_{$rd} = $&if_amp"
    echo "{$c}_gate_amp_mv_{$rd} = $&gate_amp"
    echo "{$c}_hits_{$rd} = $&hits"
    if $rd = 1
      let hits_on = hits
      let margin_on = read_margin
    else
      let hits_off = hits
      let margin_off = read_margin
    end
  end

  * read outcome: 1 pass, 0 fail, 0.5 split
  let r_on = 0.5
  if hits_on = 4
    let r_on = 1
  end
  if hits_on = 0
    let r_on = 0
  end
  let r_off = 0.5
  if hits_off = 4
    let r_off = 1
  end
  if hits_off = 0
    let r_off = 0
  end
  let case_margin = margin_on
  if margin_off < margin_on
    let case_margin = margin_off
  end
  echo "{$c}_pass_on = $&r_on"
  echo "{$c}_pass_off = $&r_off"
  echo "{$c}_margin_mv = $&case_margin"
  set st_on_{$c} = "$&r_on"
  set st_off_{$c} = "$&r_off"
  set st_margin_{$c} = "$&case_margin"
end
.endc
