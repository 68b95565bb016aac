// wake_seq_cosim: wake_seq with one input and one output vector, for d_cosim through Verilator.
`timescale 1ns / 1ps
`default_nettype none

module wake_seq_cosim (
    input  wire [3:0] in,  // {POR_N, QSEL, PD_N, CLK}
    output wire [2:0] out  // {QSEL_INT, BOOST, READY}
);

  wake_seq u_seq (
      .CLK     (in[0]),
      .PD_N    (in[1]),
      .QSEL    (in[2]),
      .POR_N   (in[3]),
      .READY   (out[0]),
      .BOOST   (out[1]),
      .QSEL_INT(out[2])
  );

endmodule

`default_nettype wire
