* ---------------------------------------------------------------------------
* selftest_run.sp    Self-test cases run by the sequencer, one transient
* ---------------------------------------------------------------------------
* Shared by the self-test decks. Each index of $st_index (two cases) is
* one test of selftest_seq, in one continuous transient: the sequencer, in
* Icarus through d_cosim, drives bulk_en, det_en and cmp_clk through the
* fixture's 1 kohm source resistors and reads cmp_q. $st_cases names each case and
* the lists give the tone EMF per half, the LO swing, the time the tone
* stops from the case's start and the outcome each read must give (1 pass,
* 0 fail).
*
* The Icarus simulation can start only once in an ngspice process, so the
* cases run one after the other in one transient, each from the held
* detector, rather than one transient each.
*
* Tester, from each case's start t0 = 0, 20 us: the case's LO and tone
* from t0; start at t0 + 0.2 us; stable at t0 + 0.85 us, low again at
* t0 + 18 us; bulk_en_pin high; one reset pulse before the first clock
* edge. The sequencer then gives, in the 4 MHz clock:
*   det_en high at t0 + 1.5 us, after the synchronised stable
*   28 periods (7 us) of settling, 4 strobes from t0 + 8.5 us
*   bulk_en low at t0 + 9.5 us, 28 periods again, 4 strobes from t0 + 16.5 us
*   done with pass_on and pass_off at t0 + 17.75 us
* each about 4 ns later at the pins, through the bridges. The reads take
* their strobe times from cmp_clk. A read passes when all four strobes give
* q high and fails when none does; a split read is neither and counts
* against the case.
*
* Margin of a read: det_p - det_n before its strobes where it must pass,
* its negative where it must fail. {case}_margin_mv is the least over the
* case's two reads; the comparator's offset has to stay inside it.
* {case}_seq_pass_on and {case}_seq_pass_off are the sequencer's own reads.

.param f_lo=10e6 f_rf=11e6 t_case=20u
.param emf1=0 emf2=0 vpp1=0.6 vpp2=0.6 stop1=1 stop2=1

* ---------------------------------------------------------------------------
* Tester and sequencer drive, through the fixture's source resistors
* ---------------------------------------------------------------------------
* The fixture's own generators and control sources are held at 0 V (the LO
* at its common mode), and each drive here is a current across that
* source's resistor: the Norton form of a source of the same value behind
* the same 50, 25 or 1000 ohm. The fixture is left as the other benches
* see it.
.param lo_vpp=0 rf_emf=0 bulk_a=0 bulk_b=0 clk_v=0 det_a=0 det_b=0
.param r_lo=50 r_rf=25 r_pin=1k

* LO and tone at each case's level from its start; 20 us holds a whole
* number of LO and tone periods, so each step falls on a zero crossing.
bsq_lo_p 0 lo_p i = ({vpp1} + ({vpp2} - {vpp1})*(time >= {t_case}))/4*sin({2*pi*f_lo}*time)/{r_lo}
bsq_lo_n 0 lo_n i = -({vpp1} + ({vpp2} - {vpp1})*(time >= {t_case}))/4*sin({2*pi*f_lo}*time)/{r_lo}
bsq_rf_p 0 rf_p_r i = ({emf1}*(time < {stop1})*(time < {t_case}) + {emf2}*(time >= {t_case})*(time < {t_case + stop2}))*sin({2*pi*f_rf}*time)/{r_rf}
bsq_rf_n 0 rf_n_r i = -({emf1}*(time < {stop1})*(time < {t_case}) + {emf2}*(time >= {t_case})*(time < {t_case + stop2}))*sin({2*pi*f_rf}*time)/{r_rf}

* sequencer outputs onto bulk_en, det_en and cmp_clk
gsq_ben 0 bulk_en sq_ben 0 {1/r_pin}
gsq_den 0 det_en sq_den 0 {1/r_pin}
gsq_clk 0 cmp_clk sq_cclk 0 {1/r_pin}

* tester's clock edges on the 0.25 us grid, start and stable between them
vsq_clk  sq_clk  0 pulse(0 {vdd} 0.25u 1n 1n 124n 250n)
vsq_rst  sq_rst  0 pwl(0 {vdd} 10n {vdd} 11n 0 100n 0 101n {vdd})
vsq_go   sq_go   0 pulse(0 {vdd} 0.2u 1n 1n 17.8u {t_case})
vsq_stb  sq_stb  0 pulse(0 {vdd} 0.85u 1n 1n 17.15u {t_case})
vsq_pin  sq_pin  0 {vdd}

* ---------------------------------------------------------------------------
* Sequencer
* ---------------------------------------------------------------------------
* build/seq/selftest_seq.vvp is compiled from rtl/selftest_seq.sv by make.
* Outputs are 0 V until the reset pulse defines them.
asq_in  [sq_clk sq_rst sq_go sq_stb sq_pin cmp_q]
+ [dq_clk dq_rst dq_go dq_stb dq_pin dq_q] sq_adc
asq     [dq_clk dq_rst dq_go dq_stb dq_pin dq_q]
+ [dq_ben dq_den dq_cclk dq_lo dq_tone dq_done dq_pon dq_poff] sq_seq
asq_out [dq_ben dq_den dq_cclk dq_lo dq_tone dq_done dq_pon dq_poff]
+ [sq_ben sq_den sq_cclk sq_lo sq_tone sq_done sq_pon sq_poff] sq_dac
.model sq_adc adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model sq_seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/selftest_seq.vvp"]
.model sq_dac dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=2n t_fall=2n)

.control
set num_threads=1
save v(if_p) v(if_n) v(cmp_q) v(xdut.det_p) v(xdut.det_n) v(vdd)
+ v(xdut.xcore.g_p) v(xdut.xcore.g_n) v(cmp_clk) v(bulk_en)
+ v(sq_done) v(sq_pon) v(sq_poff)

* timing, s
let t_case = 20e-6
let t_end = 38.5e-6
let t_per = 0.25e-6
* IF lock-in over one 1 MHz period, a whole number of LO and tone periods
let w_if = 2*pi*1e6

* one level per case, then one run
alterparam emf1 = $st_emf[1]
alterparam emf2 = $st_emf[2]
alterparam vpp1 = $st_vpp[1]
alterparam vpp2 = $st_vpp[2]
alterparam stop1 = $st_stop[1]
alterparam stop2 = $st_stop[2]
reset
tran 2n $&t_end 0 2n
meas tran vdd_level avg v(vdd) from=0 to=1e-6
let v_half = vdd_level/2

let vif = v(if_p) - v(if_n)
let vgate = v(xdut.xcore.g_p) - v(xdut.xcore.g_n)
let ddet = v(xdut.det_p) - v(xdut.det_n)
let if_c = vif*cos(w_if*time)
let if_s = vif*sin(w_if*time)

* detector difference and comparator output over the run, for the
* datasheet's plot
set wr_singlescale
set wr_vecnames
let det_diff_mv = 1e3*ddet
let q_v = v(cmp_q)
wrdata st_run.dat det_diff_mv q_v v(det_en) v(bulk_en) v(cmp_clk) v(sq_done) v(sq_pon) v(sq_poff)

foreach n $st_index
  set c = $st_cases[$n]
  let t0 = ($n - 1)*t_case

  foreach rd 1 2
    if $rd = 1
      set want = $st_want1[$n]
    else
      set want = $st_want2[$n]
    end

    * four strobes, counted over the run; q read just before each clock falls
    let k0 = ($n - 1)*8 + ($rd - 1)*4
    let hits = 0
    foreach s 1 2 3 4
      let k = k0 + $s
      meas tran t_s when v(cmp_clk)=$&v_half rise=$&k
      if $s = 1
        let t_r = t_s
      end
      let t_q = t_s + 0.45*t_per
      meas tran q_now find v(cmp_q) at=$&t_q
      if q_now > v_half
        let hits = hits + 1
      end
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
    let t_read_us = 1e6*(t_r - t0)
    echo "{$c}_t_read_us_{$rd} = $&t_read_us"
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

  * bulk_en edge, from the case's start, and the sequencer's own reads
  meas tran t_bulk when v(bulk_en)=$&v_half fall=$n
  let t_bulk_us = 1e6*(t_bulk - t0)
  let t_f = t0 + 18.4e-6
  meas tran seq_done find v(sq_done) at=$&t_f
  meas tran seq_on find v(sq_pon) at=$&t_f
  meas tran seq_off find v(sq_poff) at=$&t_f
  let s_done = 0
  let s_on = 0
  let s_off = 0
  if seq_done > v_half
    let s_done = 1
  end
  if seq_on > v_half
    let s_on = 1
  end
  if seq_off > v_half
    let s_off = 1
  end
  echo "{$c}_t_bulk_us = $&t_bulk_us"
  echo "{$c}_seq_done = $&s_done"
  echo "{$c}_seq_pass_on = $&s_on"
  echo "{$c}_seq_pass_off = $&s_off"
  set st_seq_on_{$c} = "$&s_on"
  set st_seq_off_{$c} = "$&s_off"
  set st_seq_done_{$c} = "$&s_done"
  set st_t_bulk_{$c} = "$&t_bulk_us"
end
.endc
