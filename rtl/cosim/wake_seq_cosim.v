// wake_seq_cosim: wake_seq with one input vector and one output vector,
// for ngspice's d_cosim through Verilator ("ngspice vlnggen").
//
// vlnggen maps ports by the Verilated class, whose member order need not
// follow the port list, so this wrapper has ONE input and ONE output
// vector.  Within a vector, d_cosim index 0 is the MSB:
//   in  = {POR_N, QSEL, PD_N, CLK}  -> d_cosim input  [POR_N QSEL PD_N CLK]
//   out = {QSEL_INT, BOOST, READY}  -> d_cosim output [QSEL_INT BOOST READY]
// The file ends in .v because vlnggen names the shared object after the
// first .v file: wake_seq_cosim.so.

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
