`timescale 1ns/10ps

// d_cosim lists each port's bits from the top bit down, and its shim
// shifts a 32-bit int, so no port may be wider than 32 bits
module bootick_cosim (
  input  logic [4:0]  inputs,
  output logic [26:0] controls,
  output logic [6:0]  code
);

  logic        shift;
  logic        direction;
  logic        start;
  logic [7:0]  msb_select;
  logic [15:0] lsb_select;

  bootick_logic logic_core (
    .rst_n(inputs[4]), .ready(inputs[3]), .ack(inputs[2]),
    .dec(inputs[1]), .inc(inputs[0]),
    .shift, .direction, .start, .msb_select, .lsb_select, .code
  );

  // no delay may stand inside the co-simulated model: d_cosim cannot take
  // back an event when ngspice rejects a step, so a delayed output can be
  // lost; the token's delay is kit delay cells in the netlist
  assign controls = {lsb_select, msb_select, start, direction, shift};

endmodule
