// ---------------------------------------------------------------------------
// selftest_seq.sv    Self-test sequencer of the detector and comparator
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module selftest_seq #(
  parameter int unsigned N_SETTLE = 28,   // 7 us at 4 MHz
  parameter int unsigned N_STROBE = 4,
  parameter int unsigned N_WAIT   = 200   // stable time-out, 50 us
) (
  input  logic clk,          // 4 MHz strobe clock
  input  logic rst_n,        // asynchronous, active low
  input  logic start,        // tester, asynchronous
  input  logic stable,       // tester: LO and tone stable, asynchronous
  input  logic bulk_en_pin,  // bulk drive in normal operation
  input  logic cmp_q,        // comparator SR latch, asynchronous
  output logic bulk_en,
  output logic det_en,
  output logic cmp_clk,
  output logic lo_req,
  output logic tone_req,
  output logic done,
  output logic pass_on,
  output logic pass_off
);

  // period counts from the det_en edge
  localparam logic [7:0] T_READ1 = 8'(N_SETTLE);              // 28
  localparam logic [7:0] T_BULK  = 8'(N_SETTLE + N_STROBE);   // 32
  localparam logic [7:0] T_READ2 = 8'(2*N_SETTLE + N_STROBE); // 60
  localparam logic [7:0] T_LAST  = 8'(2*N_SETTLE + 2*N_STROBE); // 64
  localparam logic [7:0] N_STR   = 8'(N_STROBE);

  typedef enum logic [1:0] {IDLE, WAIT, RUN} state_t;

  state_t     state;
  logic [7:0] cnt;
  logic       own;        // bulk_en taken from the pin
  logic       bulk_drv;
  logic       ok_on, ok_off;

  // ---------------------------------------------------------------------
  // reset: asserted at once, released on clk
  // ---------------------------------------------------------------------
  logic [1:0] rst_sync;
  logic       rst_l;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};

  assign rst_l = rst_sync[1];

  // ---------------------------------------------------------------------
  // synchronisers
  // ---------------------------------------------------------------------
  logic [1:0] start_sync, stable_sync;
  logic       start_d;
  logic       start_s, stable_s, start_rise;

  always_ff @(posedge clk or negedge rst_l)
    if (!rst_l) begin
      start_sync  <= 2'b00;
      stable_sync <= 2'b00;
      start_d     <= 1'b0;
    end else begin
      start_sync  <= {start_sync[0], start};
      stable_sync <= {stable_sync[0], stable};
      start_d     <= start_s;
    end

  assign start_s    = start_sync[1];
  assign stable_s   = stable_sync[1];
  assign start_rise = start_s & ~start_d;

  // q sampled mid-period, half a period after its strobe rose, when the SR
  // latch has long settled; the second stage retimes it to the rising edge,
  // so q_s in period c holds the strobe of period c-1.
  logic q_meta, q_s;

  always_ff @(negedge clk or negedge rst_l)
    if (!rst_l) q_meta <= 1'b0;
    else        q_meta <= cmp_q;

  always_ff @(posedge clk or negedge rst_l)
    if (!rst_l) q_s <= 1'b0;
    else        q_s <= q_meta;

  // ---------------------------------------------------------------------
  // sequence
  // ---------------------------------------------------------------------
  function automatic logic in_read1(input logic [7:0] c);
    return (c >= T_READ1) && (c < T_READ1 + N_STR);
  endfunction

  function automatic logic in_read2(input logic [7:0] c);
    return (c >= T_READ2) && (c < T_READ2 + N_STR);
  endfunction

  always_ff @(posedge clk or negedge rst_l)
    if (!rst_l) begin
      state    <= IDLE;
      cnt      <= '0;
      own      <= 1'b0;
      bulk_drv <= 1'b0;
      det_en   <= 1'b0;
      lo_req   <= 1'b0;
      tone_req <= 1'b0;
      done     <= 1'b0;
      pass_on  <= 1'b0;
      pass_off <= 1'b0;
      ok_on    <= 1'b0;
      ok_off   <= 1'b0;
    end else begin
      case (state)
        IDLE: if (start_rise) begin
          state    <= WAIT;
          cnt      <= '0;
          own      <= 1'b1;
          bulk_drv <= 1'b1;
          lo_req   <= 1'b1;
          tone_req <= 1'b1;
          done     <= 1'b0;
          pass_on  <= 1'b0;
          pass_off <= 1'b0;
        end

        WAIT: if (stable_s) begin
          state  <= RUN;
          cnt    <= '0;
          det_en <= 1'b1;
          ok_on  <= 1'b1;
          ok_off <= 1'b1;
        end else if (cnt == 8'(N_WAIT - 1)) begin
          // no stable: both reads failed
          state    <= IDLE;
          own      <= 1'b0;
          bulk_drv <= 1'b0;
          lo_req   <= 1'b0;
          tone_req <= 1'b0;
          done     <= 1'b1;
        end else begin
          cnt <= cnt + 8'd1;
        end

        RUN: if (!stable_s) begin
          // stable lost: both reads failed
          state    <= IDLE;
          own      <= 1'b0;
          bulk_drv <= 1'b0;
          det_en   <= 1'b0;
          lo_req   <= 1'b0;
          tone_req <= 1'b0;
          done     <= 1'b1;
        end else begin
          cnt <= cnt + 8'd1;
          // q_s holds the strobe of the period before
          if (in_read1(cnt - 8'd1)) ok_on  <= ok_on  & q_s;
          if (in_read2(cnt - 8'd1)) ok_off <= ok_off & q_s;
          if (cnt == T_BULK - 8'd1) bulk_drv <= 1'b0;
          if (cnt == T_LAST) begin
            state    <= IDLE;
            own      <= 1'b0;
            det_en   <= 1'b0;
            lo_req   <= 1'b0;
            tone_req <= 1'b0;
            done     <= 1'b1;
            pass_on  <= ok_on;
            pass_off <= ok_off & q_s;
          end
        end

        default: state <= IDLE;
      endcase
    end

  // ---------------------------------------------------------------------
  // strobes: clk gated by an enable set while clk is low
  // ---------------------------------------------------------------------
  // The enable for period c+1 is registered at the falling edge of period
  // c, so it never changes while clk is high.
  logic strobe_en;

  always_ff @(negedge clk or negedge rst_l)
    if (!rst_l) strobe_en <= 1'b0;
    else        strobe_en <= (state == RUN) && (in_read1(cnt + 8'd1) || in_read2(cnt + 8'd1));

  assign cmp_clk = clk & strobe_en;

  // bulk drive: the pin's unless a test runs
  assign bulk_en = own ? bulk_drv : bulk_en_pin;

endmodule
