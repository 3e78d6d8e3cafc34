// ---------------------------------------------------------------------------
// seq_models.sv    Behavioural mixer, detector, comparator and tester
// ---------------------------------------------------------------------------
// Bench models for the sequencer's Icarus bench; not synthesised. Levels in
// mV at the comparator, as the self-test decks print them at tt.

`timescale 1ns/1ps

// ---------------------------------------------------------------------------
// mixer, envelope detector and StrongARM comparator
// ---------------------------------------------------------------------------
// The detector difference det_mv settles to its target with a 1 us time
// constant once det_en is high and sits at rest (below threshold) while
// det_en is low. The target is above threshold only with the LO present and
// the nominal tone, bulk drive on or off; 10 dB less tone, no tone or no LO
// leaves it below. The comparator latches det_mv > 0 a little after each
// rising cmp_clk and its SR latch holds q until the next strobe.
module seq_mixer_model (
  input  logic       lo_on,
  input  logic [1:0] tone,      // 0 none, 1 10 dB below nominal, 2 nominal
  input  logic       bulk_en,
  input  logic       det_en,
  input  logic       cmp_clk,
  output logic       cmp_q
);
  localparam real REST_MV  = -20.0;  // held detector
  localparam real NOM_ON   =   8.0;  // nominal tone, bulk drive on
  localparam real NOM_OFF  =   6.5;  // nominal tone, bulk drive off
  localparam real LOW_MV   =  -6.0;  // 10 dB below nominal
  localparam real TAU_NS   = 1000.0;
  localparam real STEP_NS  =   10.0;
  localparam real T_CMP_NS =   15.0; // comparator and SR latch delay

  real det_mv = REST_MV;
  real target;
  bit  dead = 0;                     // silent comparator, set by the bench

  always_comb begin
    if (!lo_on || tone == 2'd0) target = REST_MV;
    else if (tone == 2'd1)      target = LOW_MV;
    else if (bulk_en)           target = NOM_ON;
    else                        target = NOM_OFF;
  end

  // detector, first order, stepped
  always #(STEP_NS) begin
    if (!det_en) det_mv = REST_MV;
    else         det_mv = det_mv + (target - det_mv)*STEP_NS/TAU_NS;
  end

  // comparator; the SR latch powers up either way
  initial cmp_q = $urandom_range(1, 0);

  always @(posedge cmp_clk)
    if (!dead) cmp_q <= #(T_CMP_NS) (det_mv > 0.0);
endmodule

// ---------------------------------------------------------------------------
// tester
// ---------------------------------------------------------------------------
// Starts its LO and tone on lo_req and tone_req and confirms them on
// stable t_stable ns later, unless never is set. drop_ns > 0 drops stable
// that long after raising it. stop_at_bulk stops the tone when bulk_en
// falls during a test. stable falls 50 ns after the requests drop.
module seq_tester (
  input  logic       lo_req,
  input  logic       tone_req,
  input  logic       bulk_en,
  output logic       stable,
  output logic       lo_on,
  output logic [1:0] tone
);
  // case settings, written by the bench
  int unsigned t_stable     = 700;
  bit          never        = 0;
  int unsigned drop_ns      = 0;
  bit          stop_at_bulk = 0;
  logic [1:0]  level        = 2'd2;

  logic tone_cut = 0;
  logic req;
  int unsigned t_up = 0;   // ns since both requests rose
  int unsigned t_off = 0;  // ns since a request dropped

  assign req   = lo_req & tone_req;
  assign lo_on = lo_req;
  assign tone  = (tone_req && !tone_cut) ? level : 2'd0;

  initial stable = 1'b0;

  always @(negedge bulk_en)
    if (req && stop_at_bulk) tone_cut = 1'b1;

  // 1 ns tick; the bench's clock edges fall between ticks
  always #1 begin
    if (req) begin
      t_up  = t_up + 1;
      t_off = 0;
      if (!never && t_up == t_stable) stable = 1'b1;
      if (!never && drop_ns != 0 && t_up == t_stable + drop_ns) stable = 1'b0;
    end else begin
      t_up     = 0;
      tone_cut = 1'b0;
      t_off    = t_off + 1;
      if (t_off == 50) stable = 1'b0;
    end
  end
endmodule
