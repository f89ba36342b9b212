`timescale 1ns/10ps

module control (
  input  logic rst_n,
  input  logic inc,
  input  logic dec,
  input  logic ack,
  input  logic ready,
  input  logic at_top,
  input  logic at_bottom,
  output logic change,
  output logic direction,
  output logic start
);

  logic armed;
  logic fire;
  logic clear_change;
  logic clear_start;

  assign armed = rst_n & ~start & ~ready & ~change & ~ack;

  // direction is transparent to inc while armed, so it is settled before
  // fire can rise, and it holds from the token until the next re-arm
  always_latch
    if (!rst_n)
      direction = 1'b0;
    else if (armed)
      direction = inc;

  // fire waits for direction to agree with the request, which orders
  // direction ahead of change without a delay line
  assign fire = armed & ((inc & ~dec & direction & ~at_top) |
                         (dec & ~inc & ~direction & ~at_bottom));

  // token strobe
  assign clear_change = ~rst_n | ack;

  always_ff @(posedge fire or posedge clear_change)
    if (clear_change)
      change <= 1'b0;
    else
      change <= 1'b1;

  // holdoff handshake
  assign clear_start = ~rst_n | (ready & ~change & ~ack);

  always_ff @(posedge change or posedge clear_start)
    if (clear_start)
      start <= 1'b0;
    else
      start <= 1'b1;

endmodule
