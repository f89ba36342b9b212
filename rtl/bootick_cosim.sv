`timescale 1ns/10ps

// d_cosim lists each port's bits from the top bit down, and its shim
// shifts a 32-bit int, so no port may be wider than 32 bits
module bootick_cosim (
  input  logic [4:0]  inputs,
  output logic [26:0] controls,
  output logic [6:0]  code
);

  logic        change;
  logic        direction;
  logic        start;
  logic [7:0]  msb_select;
  logic [15:0] lsb_select;

  bootick_logic logic_core (
    .rst_n(inputs[4]), .ready(inputs[3]), .ack(inputs[2]),
    .dec(inputs[1]), .inc(inputs[0]),
    .change, .direction, .start, .msb_select, .lsb_select, .code
  );

  // the zero-delay RTL moves direction and change in the same instant; the
  // gates of the fire path put about 1 ns between them in silicon, and the
  // token's receiver needs that order, so change is issued 1 ns late here
  logic change_late;

  always @(change)
    change_late <= #1 change;

  assign controls = {lsb_select, msb_select, start, direction, change_late};

endmodule
