// wake_seq: the wake-up sequencer of the minilog-biquad macro.
`timescale 1ns / 1ps
`default_nettype none

module wake_seq (
    input  wire CLK,      // 32.768 kHz; may stop in power-down
    input  wire PD_N,     // 0 = power down (asynchronous)
    input  wire QSEL,     // 0: Q = 2, 1: Q = 5 (asynchronous to CLK)
    input  wire POR_N,    // 0 = power-on reset from the VDDL detector
    output logic READY,   // filter settled
    output logic BOOST,   // bias boost for a fast start
    output logic QSEL_INT // Q selection seen by the filter
);

  // event rises, counted from the release of clear (timing table: tests/wake_seq/README.md)
  localparam int RISE_QSEL = 10;
  localparam int RISE_BOOST_END = 21;
  localparam int RISE_READY = 28;

  // A flop that changes at rise n sees the count left by rise n - 1,
  // which is n - 3.
  localparam logic [4:0] CNT_QSEL = 5'(RISE_QSEL - 3);  // 7
  localparam logic [4:0] CNT_BOOST_END = 5'(RISE_BOOST_END - 3);  // 18
  localparam logic [4:0] CNT_LAST = 5'(RISE_READY - 3);  // 25

  // Both clear sources are active low; either one holds every flop cleared.
  wire clr_n = PD_N & POR_N;

  logic       sync1;  // release synchroniser, stage 1
  logic       sync2;  // release synchroniser, stage 2: enables the count
  logic [4:0] cnt;  // rises since sync2 went high; saturates at CNT_LAST
  logic       qsel1;  // QSEL synchroniser, stage 1 (stage 2 is QSEL_INT)

  // Release synchroniser: two flops, the standard guard against
  // metastability of an edge that is asynchronous to CLK.
  always_ff @(posedge CLK or negedge clr_n) begin
    if (!clr_n) begin
      sync1 <= 1'b0;
      sync2 <= 1'b0;
    end else begin
      sync1 <= 1'b1;
      sync2 <= sync1;
    end
  end

  // Counter: saturates instead of wrapping, so READY cannot fall and the
  // sequence cannot restart without a clear; it stops toggling when done.
  always_ff @(posedge CLK or negedge clr_n) begin
    if (!clr_n) cnt <= '0;
    else if (sync2 && cnt != CNT_LAST) cnt <= cnt + 5'd1;
  end

  // READY: registered, so it cannot glitch while the count bits change.
  always_ff @(posedge CLK or negedge clr_n) begin
    if (!clr_n) READY <= 1'b0;
    else READY <= (cnt == CNT_LAST);
  end

  // BOOST: registered; high from rise 2 (sync1 seen) to rise 21.
  always_ff @(posedge CLK or negedge clr_n) begin
    if (!clr_n) BOOST <= 1'b0;
    else BOOST <= sync1 && (cnt < CNT_BOOST_END);
  end

  // Q selection.  Q is held at 2 until rise 10, inside BOOST: switching Q
  // while the bias is boosted lets the Q step settle at the boosted speed
  // before READY, so the low-pass output is settled at READY even with a
  // multiplier mismatch.  From rise 10 QSEL_INT follows QSEL through two
  // flops (qsel1, then QSEL_INT): a QSEL change before rise k shows at
  // rise k + 1.
  always_ff @(posedge CLK or negedge clr_n) begin
    if (!clr_n) begin
      qsel1    <= 1'b0;
      QSEL_INT <= 1'b0;
    end else begin
      qsel1    <= QSEL;
      QSEL_INT <= qsel1 && (cnt >= CNT_QSEL);
    end
  end

endmodule

`default_nettype wire
