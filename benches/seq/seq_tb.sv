// ---------------------------------------------------------------------------
// seq_tb.sv    Self-checking Icarus bench of selftest_seq
// ---------------------------------------------------------------------------
// The sequencer against the behavioural mixer, detector, comparator and
// tester of seq_models.sv, with a 4 MHz clk. Prints, at the end:
//   checks_failed = N   checks that did not hold, over every case
//   x_outputs = N       output bits X or Z, summed over the reset samples
// A case that never ends counts as a failed check, so the bench always
// reaches its end. Every FAIL line names its case and check.

`timescale 1ns/1ps

module seq_tb;

  localparam real T      = 250.0;   // clk period, ns
  localparam real TOL    = 0.001;   // ns
  localparam int  N_WAIT = 200;     // the sequencer's stable time-out

  // ---------------------------------------------------------------------
  // clock, tester inputs and the sequencer
  // ---------------------------------------------------------------------
  // Edges at 0.3 ns past each 125 ns, between the tester's 1 ns ticks.
  logic clk_r = 1'b0;
  initial begin
    #0.3;
    forever #125 clk_r = ~clk_r;
  end

  logic rst_n;              // unknown until the bench applies reset
  logic start       = 1'b0;
  logic bulk_en_pin = 1'b0;

  // input modes: 0 the models, 1 every input X, 2 random values
  int   in_mode = 0;
  logic r_start, r_stable, r_cmpq;

  logic clk_i, start_i, stable_i, cmpq_i;
  logic bulk_en, det_en, cmp_clk, lo_req, tone_req, done, pass_on, pass_off;
  logic stable_m, cmpq_m, lo_on;
  logic [1:0] tone;

  assign clk_i    = (in_mode == 1) ? 1'bx : clk_r;
  assign start_i  = (in_mode == 1) ? 1'bx : (in_mode == 2) ? r_start  : start;
  assign stable_i = (in_mode == 1) ? 1'bx : (in_mode == 2) ? r_stable : stable_m;
  assign cmpq_i   = (in_mode == 1) ? 1'bx : (in_mode == 2) ? r_cmpq   : cmpq_m;

  selftest_seq dut (
    .clk(clk_i), .rst_n(rst_n), .start(start_i), .stable(stable_i),
    .bulk_en_pin(bulk_en_pin), .cmp_q(cmpq_i),
    .bulk_en(bulk_en), .det_en(det_en), .cmp_clk(cmp_clk), .lo_req(lo_req),
    .tone_req(tone_req), .done(done), .pass_on(pass_on), .pass_off(pass_off)
  );

  seq_tester tester (
    .lo_req(lo_req), .tone_req(tone_req), .bulk_en(bulk_en),
    .stable(stable_m), .lo_on(lo_on), .tone(tone)
  );

  seq_mixer_model mixer (
    .lo_on(lo_on), .tone(tone), .bulk_en(bulk_en), .det_en(det_en),
    .cmp_clk(cmp_clk), .cmp_q(cmpq_m)
  );

  // ---------------------------------------------------------------------
  // checks
  // ---------------------------------------------------------------------
  int    n_checks = 0;
  int    n_failed = 0;
  int    x_count  = 0;
  string cname    = "reset";

  task automatic check(input bit ok, input string what);
    n_checks++;
    if (!ok) begin
      n_failed++;
      $display("FAIL %s: %s (t = %0.3f ns)", cname, what, $realtime);
    end
  endtask

  function automatic bit near(input real a, input real b);
    return (a - b < TOL) && (b - a < TOL);
  endfunction

  function automatic int xz_bits();
    logic [7:0] o;
    int n = 0;
    o = {bulk_en, det_en, cmp_clk, lo_req, tone_req, done, pass_on, pass_off};
    for (int i = 0; i < 8; i++) if (o[i] !== 1'b0 && o[i] !== 1'b1) n++;
    if (n != 0) $display("XZ outputs %b (bulk_en det_en cmp_clk lo_req tone_req done pass_on pass_off) at %0.3f ns",
                         o, $realtime);
    return n;
  endfunction

  // ---------------------------------------------------------------------
  // monitors
  // ---------------------------------------------------------------------
  bit   mon = 0;
  int   n_strobe;
  real  strobe_t [0:63];
  logic strobe_bulk [0:63];
  real  t_strobe_rise = 0.0;
  real  t_det, t_stable, t_bulk_fall;
  int   n_follow_bad = 0;
  int   n_stray = 0;

  task automatic clear_marks();
    n_strobe    = 0;
    t_det       = -1.0;
    t_stable    = -1.0;
    t_bulk_fall = -1.0;
  endtask

  always @(posedge stable_m) if (mon) t_stable = $realtime;

  always @(posedge det_en) if (mon) begin
    t_det = $realtime;
    check(stable_m === 1'b1, "det_en rises only with stable high");
    check(t_stable >= 0.0 && $realtime - t_stable > T && $realtime - t_stable <= 3.0*T + TOL,
          "det_en rises 1 to 3 periods after stable");
  end

  always @(negedge bulk_en) if (mon && lo_req === 1'b1) t_bulk_fall = $realtime;

  real t_done_rise = -1.0;
  always @(posedge done) if (mon) t_done_rise = $realtime;

  // strobes: within a test, only while clk is high, half a period wide
  always @(posedge cmp_clk) if (mon) begin
    t_strobe_rise = $realtime;
    if (n_strobe < 64) begin
      strobe_t[n_strobe]    = $realtime;
      strobe_bulk[n_strobe] = bulk_en;
    end
    n_strobe++;
    if (det_en !== 1'b1) n_stray++;
    check(clk_i === 1'b1, "strobe rises with clk");
  end

  always @(negedge cmp_clk) if (mon && rst_n === 1'b1)
    check(near($realtime - t_strobe_rise, T/2.0), "strobe is half a period wide");

  // bulk_en is the pin's whenever no test runs
  always #7.3 if (mon && lo_req === 1'b0 && det_en === 1'b0 && bulk_en !== bulk_en_pin)
    n_follow_bad++;

  // ---------------------------------------------------------------------
  // one test from a start edge
  // ---------------------------------------------------------------------
  // full: the whole sequence must run with its timing; otherwise strobes
  // is the most strobes allowed. hold: start stays high through done.
  task automatic run_case(
    input string      name,
    input int         t_stab,
    input bit         never,
    input int         drop_ns,
    input bit         stop_bulk,
    input logic [1:0] level,
    input bit         dead,
    input bit         exp_on,
    input bit         exp_off,
    input bit         full,
    input int         strobes,
    input bit         hold
  );
    real t_start, t_done;
    int  waited;

    cname                = name;
    tester.t_stable      = t_stab;
    tester.never         = never;
    tester.drop_ns       = drop_ns;
    tester.stop_at_bulk  = stop_bulk;
    tester.level         = level;
    mixer.dead           = dead;
    if (dead) mixer.cmp_q = 1'b0;
    clear_marks();

    // start at a random phase of clk
    #($urandom_range(249, 0) + 0.5);
    start   = 1'b1;
    t_start = $realtime;

    // requests and bulk drive within three periods
    waited = 0;
    while (lo_req !== 1'b1 && waited < 4*250) begin
      #1;
      waited++;
    end
    check(lo_req === 1'b1 && tone_req === 1'b1, "lo_req and tone_req rise on start");
    check($realtime - t_start <= 3.0*T + 1.0, "requests within 3 periods of start");
    #0.01;
    check(bulk_en === 1'b1, "bulk_en taken and driven high");
    check(done === 1'b0 && pass_on === 1'b0 && pass_off === 1'b0, "done and passes cleared");
    if (!hold) begin
      #1000;
      start = 1'b0;
    end

    // the test must end: 100 us at most
    waited = 0;
    while (done !== 1'b1 && waited < 100000) begin
      #1;
      waited++;
    end
    check(done === 1'b1, "done rises");
    t_done = t_done_rise;
    #0.01;
    check(pass_on === exp_on, $sformatf("pass_on = %b, expected %b", pass_on, exp_on));
    check(pass_off === exp_off, $sformatf("pass_off = %b, expected %b", pass_off, exp_off));
    check(lo_req === 1'b0 && tone_req === 1'b0 && det_en === 1'b0,
          "lo_req, tone_req and det_en low at done");
    check(bulk_en === bulk_en_pin, "bulk_en handed back at done");

    if (full) begin
      check(n_strobe == 8, $sformatf("8 strobes, %0d seen", n_strobe));
      for (int k = 0; k < 8 && k < n_strobe; k++) begin
        automatic int  per = (k < 4) ? 28 + k : 56 + k;
        automatic real dt  = strobe_t[k] - t_det;
        check(near(dt, per*T), $sformatf("strobe %0d at %0.3f us from det_en, expected %0.2f",
                                         k, dt/1000.0, per*T/1000.0));
        check(strobe_bulk[k] === (k < 4), $sformatf("bulk_en %b at strobe %0d", k < 4, k));
      end
      check(near(t_bulk_fall - t_det, 32.0*T),
            $sformatf("bulk_en falls %0.3f us from det_en, expected 8", (t_bulk_fall - t_det)/1000.0));
      check(near(t_done - t_det, 65.0*T),
            $sformatf("done %0.3f us from det_en, expected 16.25", (t_done - t_det)/1000.0));
    end else begin
      check(n_strobe <= strobes, $sformatf("at most %0d strobes, %0d seen", strobes, n_strobe));
      if (never) begin
        check(t_det < 0.0, "det_en stays low without stable");
        check(t_done - t_start > N_WAIT*T && t_done - t_start < (N_WAIT + 5)*T,
              "done after the stable time-out");
      end
    end

    // no strobe and no new test after done
    if (hold) begin
      #5000;
      check(lo_req === 1'b0 && done === 1'b1, "start held high does not start again");
      start = 1'b0;
    end
    mixer.dead = 0;
    n_strobe   = 0;
    #2000;
    check(n_strobe == 0, "no strobe after done");
  endtask

  // ---------------------------------------------------------------------
  // cases
  // ---------------------------------------------------------------------
  initial begin
    // -- reset with every input unknown, then random, then released --
    in_mode     = 1;
    bulk_en_pin = $urandom_range(1, 0);
    #0.5;
    rst_n       = 1'b0;
    #1;
    x_count += xz_bits();
    #999;
    x_count += xz_bits();

    in_mode = 2;
    repeat (40) begin
      r_start     = $urandom_range(1, 0);
      r_stable    = $urandom_range(1, 0);
      r_cmpq      = $urandom_range(1, 0);
      bulk_en_pin = $urandom_range(1, 0);
      #(T/4 + $urandom_range(7, 0));
      x_count += xz_bits();
    end

    in_mode = 0;
    start   = 1'b0;
    #($urandom_range(249, 0) + 0.7);
    rst_n = 1'b1;
    #1;
    x_count += xz_bits();
    repeat (20) begin
      #(T/2);
      x_count += xz_bits();
    end

    cname = "idle";
    mon   = 1;
    check(lo_req === 1'b0 && det_en === 1'b0 && cmp_clk === 1'b0 && done === 1'b0,
          "idle after reset");
    repeat (6) begin
      #($urandom_range(900, 100) + 0.1);
      bulk_en_pin = ~bulk_en_pin;
      #0.01;
      check(bulk_en === bulk_en_pin, "bulk_en follows the pin when idle");
    end

    // -- the test's outcomes --
    // bulk_en_pin low, so that the sequencer's own drive shows
    bulk_en_pin = 1'b0;
    //       name              t_stab never drop stop level dead  on off full str hold
    run_case("nominal",         700,  0,    0,   0,   2'd2, 0,    1, 1,  1,   0,  0);
    run_case("low_tone",       1900,  0,    0,   0,   2'd1, 0,    0, 0,  1,   0,  0);
    run_case("lost_tone",       430,  0,    0,   1,   2'd2, 0,    1, 0,  1,   0,  0);
    bulk_en_pin = 1'b1;
    run_case("nominal_pin_hi", 3200,  0,    0,   0,   2'd2, 0,    1, 1,  1,   0,  1);
    run_case("start_again",     900,  0,    0,   0,   2'd2, 0,    1, 1,  1,   0,  0);
    run_case("stable_never",      0,  1,    0,   0,   2'd2, 0,    0, 0,  0,   0,  0);
    run_case("stable_drop_1",  1100,  0, 4000,   0,   2'd2, 0,    0, 0,  0,   0,  0);
    run_case("stable_drop_2",   800,  0, 12000,  0,   2'd2, 0,    0, 0,  0,   4,  0);
    run_case("silent_cmp",      600,  0,    0,   0,   2'd2, 1,    0, 0,  1,   0,  0);
    run_case("random_delay", $urandom_range(5000, 300), 0, 0, 0, 2'd2, 0, 1, 1, 1, 0, 0);

    // -- reset in the middle of a test --
    cname       = "reset_mid";
    bulk_en_pin = 1'b0;
    tester.t_stable     = 650;
    tester.never        = 0;
    tester.drop_ns      = 0;
    tester.stop_at_bulk = 0;
    tester.level        = 2'd2;
    clear_marks();
    #($urandom_range(249, 0) + 0.5);
    start = 1'b1;
    for (int i = 0; i < 10000 && det_en !== 1'b1; i++) #1;
    check(det_en === 1'b1, "det_en rises");
    #($urandom_range(3000, 1000) + 0.37);
    rst_n = 1'b0;
    #0.01;
    check(bulk_en === bulk_en_pin, "bulk_en is the pin's at once on reset");
    check(det_en === 1'b0 && cmp_clk === 1'b0, "det_en and cmp_clk low at once on reset");
    check(lo_req === 1'b0 && tone_req === 1'b0 && done === 1'b0 &&
          pass_on === 1'b0 && pass_off === 1'b0, "requests, done and passes low on reset");
    bulk_en_pin = 1'b1;
    #0.01;
    check(bulk_en === 1'b1, "bulk_en follows the pin in reset");
    start = 1'b0;
    #1000;
    rst_n = 1'b1;
    #3000;
    check(lo_req === 1'b0 && det_en === 1'b0 && done === 1'b0, "idle after the reset");
    check(n_strobe == 0, "no strobe after a reset before the first read");
    bulk_en_pin = 1'b0;
    run_case("after_reset",     500,  0,    0,   0,   2'd2, 0,    1, 1,  1,   0,  0);

    cname = "whole run";
    check(n_stray == 0, $sformatf("%0d strobes outside a test", n_stray));
    check(n_follow_bad == 0, $sformatf("%0d samples with bulk_en not the pin's when idle", n_follow_bad));

    $display("checks_run = %0d", n_checks);
    $display("checks_failed = %0d", n_failed);
    $display("x_outputs = %0d", x_count);
    $display("seqsim end");
    $finish;
  end

  // a bench that runs away ends without its figures
  initial begin
    #5ms;
    $display("seqsim: watchdog at 5 ms");
    $fatal(1);
  end

endmodule
