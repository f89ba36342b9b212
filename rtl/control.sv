`timescale 1ns/10ps

module control (
  input  logic rst_n,
  input  logic inc,
  input  logic dec,
  input  logic ack,
  input  logic ready,
  input  logic at_top,
  input  logic at_bottom,
  output logic shift,
  output logic direction,
  output logic start
);

  logic armed;
  logic fire;
  logic clear_shift;

  assign armed = rst_n & ~start & ~ready & ~shift & ~ack;

  // direction is transparent to inc while armed, so it is settled before
  // fire can rise, and it holds from the token until the next re-arm
  always_latch
    if (!rst_n)
      direction = 1'b0;
    else if (armed)
      direction = inc;

  // fire waits for direction to agree with the request, which orders
  // direction ahead of shift without a delay line
  assign fire = armed & ((inc & ~dec & direction & ~at_top) |
                         (dec & ~inc & ~direction & ~at_bottom));

  // token strobe; the port's change is shift behind kit delay cells
  assign clear_shift = ~rst_n | ack;

  always_ff @(posedge fire or posedge clear_shift)
    if (clear_shift)
      shift <= 1'b0;
    else
      shift <= 1'b1;

  // holdoff handshake
  // reset and an open token hold start, so the timer runs and the
  // comparators stay equalized; start falls only once ready is up and the
  // acknowledge is low, and the controller re-arms after ready falls
  always_latch
    if (!rst_n || shift)
      start = 1'b1;
    else if (ready && !ack)
      start = 1'b0;

endmodule
