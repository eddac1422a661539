// d_cosim vectors, most significant bit first: in = {clk, rxd, carrier, pgood, rxen}, out = {divider, repetition, duration, wake, error, thr, settle1, settle2}
`timescale 1ns/1ps

module packet_cosim (
  input  logic [4:0]  in,
  output logic [31:0] out
);

  packet logic_core (
    .clk        (in[4]),
    .rxd        (in[3]),
    .carrier    (in[2]),
    .pgood      (in[1]),
    .rxen       (in[0]),
    .divider    (out[31:24]),
    .repetition (out[23:16]),
    .duration   (out[15:8]),
    .wake       (out[7]),
    .error      (out[6]),
    .thr        (out[5:2]),
    .settle1    (out[1]),
    .settle2    (out[0])
  );

endmodule
