// susmon_ctrl: Susmon's range controller, sequencing the Kelvin switches make-before-break.
`timescale 1ns / 1ps

// Ports (VCCD, sky130_fd_sc_hd):
//   clk        10 to 50 MHz, timed at 50 MHz
//   rst_n      asynchronous assertion, synchronous release (two-stage reset synchroniser)
//   range_req  requested range, asynchronous (low: range 1, 20 kOhm; high: range 2, 100 kOhm)
//   rdy        the core's bias-ready flag (AVDD domain), asynchronous
//   f1 s1      range 1's force and sense switch inputs (high: on)
//   f2 s2      range 2's force and sense switch inputs
//   valid      OUT equals REF + Iph x Rf of the range that range_ack names
//   range_ack  the range the switches select (low: range 1, high: range 2)
//
// Reset closes every switch (both ranges overlap, reached from any state by closing switches only),
// then sequences to range 1. A change from range j to range k, one switch a clock: force k on, WAIT_COUNT
// clocks, sense k on, sense j off, force j off; then SETTLE_COUNT clocks before valid. A request that
// arrives during a sequence is served after it. valid also needs rdy high for START_COUNT clocks.
// The counts are in clocks of the highest clock (50 MHz); at a slower clock they may be shortened in
// proportion.
module susmon_ctrl #(
    // 1 clock (20 ns at 50 MHz): the closing force switch dumps its charge into IN; waiting longer
    // only lengthens the overlap, in which OUT reads Iph x (Rf1 || Rf2) (the shortest wait gave the
    // smallest excursion at 10 and 50 MHz).
    parameter int WAIT_COUNT   = 1,
    // 80 clocks (valid 82 clocks, 1.64 us at 50 MHz, after the last switch step): rangestep's slowest
    // settle_us, 1.07 us (tt, 8 uA, 1 -> 2, 50 MHz, extracted; ss_hot and ss_cold at most 0.96), +50%.
    parameter int SETTLE_COUNT = 80,
    // 300 clocks (valid about 304 clocks, 6.1 us at 50 MHz, after RDY's rise): ctrlstart's slowest
    // rdy_settle_us, 3.69 us (ss_hot, 40 uA, AVDD ramped over 10 us, extracted), +65%.
    parameter int START_COUNT  = 300
) (
    input  logic clk,
    input  logic rst_n,
    input  logic range_req,
    input  logic rdy,
    output logic f1,
    output logic s1,
    output logic f2,
    output logic s2,
    output logic valid,
    output logic range_ack
);

  localparam int SeqMax = (WAIT_COUNT > SETTLE_COUNT) ? WAIT_COUNT : SETTLE_COUNT;
  localparam int CW = $clog2(SeqMax + 1);
  localparam int SW = $clog2(START_COUNT + 1);

  // Reset: asserted at once by rst_n, released on the second clock edge after rst_n rises.
  logic [1:0] rst_sync;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else rst_sync <= {rst_sync[0], 1'b1};
  logic rst_int_n;
  assign rst_int_n = rst_sync[1];

  // Two-stage synchronisers of the asynchronous inputs.
  logic [1:0] req_sync, rdy_sync;
  always_ff @(posedge clk or negedge rst_int_n)
    if (!rst_int_n) begin
      req_sync <= 2'b00;
      rdy_sync <= 2'b00;
    end else begin
      req_sync <= {req_sync[0], range_req};
      rdy_sync <= {rdy_sync[0], rdy};
    end
  logic req, rdy_s;
  assign req   = req_sync[1];
  assign rdy_s = rdy_sync[1];

  // Sequence steps; each changes at most one switch on its clock edge.
  typedef enum logic [2:0] {
    IDLE      = 3'd0,  // one range's force and sense on; serves a request
    WAIT      = 3'd1,  // new force on; counting WAIT_COUNT
    SENSE_OFF = 3'd2,  // new sense on; next edge: old sense off
    FORCE_OFF = 3'd3,  // next edge: old force off
    SETTLE    = 3'd4   // counting SETTLE_COUNT before valid
  } step_t;

  step_t         step;
  logic          cur;   // the range selected at the end of the last sequence (0: range 1)
  logic          tgt;   // the range being sequenced to
  logic [CW-1:0] cnt;

  always_ff @(posedge clk or negedge rst_int_n)
    if (!rst_int_n) begin
      // every switch on (the overlap), then sense 2 off and force 2 off: to range 1
      {f1, s1, f2, s2} <= 4'b1111;
      step <= SENSE_OFF;
      tgt  <= 1'b0;
      cur  <= 1'b1;
      cnt  <= '0;
    end else begin
      case (step)
        IDLE:
          if (req != cur) begin
            tgt <= req;
            if (req) f2 <= 1'b1;
            else f1 <= 1'b1;
            cnt  <= CW'(WAIT_COUNT);
            step <= WAIT;
          end
        WAIT:
          if (cnt == '0) begin
            if (tgt) s2 <= 1'b1;
            else s1 <= 1'b1;
            step <= SENSE_OFF;
          end else cnt <= cnt - 1'b1;
        SENSE_OFF: begin
          if (tgt) s1 <= 1'b0;
          else s2 <= 1'b0;
          step <= FORCE_OFF;
        end
        FORCE_OFF: begin
          if (tgt) f1 <= 1'b0;
          else f2 <= 1'b0;
          cur  <= tgt;
          cnt  <= CW'(SETTLE_COUNT);
          step <= SETTLE;
        end
        SETTLE:
          if (cnt == '0) step <= IDLE;
          else cnt <= cnt - 1'b1;
        default: step <= IDLE;
      endcase
    end

  // Start-up count: rdy high for START_COUNT clocks in a row.
  logic [SW-1:0] scnt;
  logic          started;
  always_ff @(posedge clk or negedge rst_int_n)
    if (!rst_int_n) begin
      scnt    <= '0;
      started <= 1'b0;
    end else if (!rdy_s) begin
      scnt    <= '0;
      started <= 1'b0;
    end else if (scnt == SW'(START_COUNT)) started <= 1'b1;
    else scnt <= scnt + 1'b1;

  // valid falls on the edge that starts a sequence or after rdy falls, and rises one clock after the
  // settle count has run, with rdy high and the start-up count run.
  always_ff @(posedge clk or negedge rst_int_n)
    if (!rst_int_n) valid <= 1'b0;
    else valid <= (step == IDLE) && (req == cur) && rdy_s && started;

  assign range_ack = cur;

endmodule
