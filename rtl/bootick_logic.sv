`timescale 1ns/10ps

module bootick_logic (
  input  logic        rst_n,
  input  logic        inc,
  input  logic        dec,
  input  logic        ack,
  input  logic        ready,
  output logic        shift,
  output logic        direction,
  output logic        start,
  output logic [7:0]  msb_select,
  output logic [15:0] lsb_select,
  output logic [6:0]  code
);

  logic at_top;
  logic at_bottom;

  assign at_top    = msb_select[7] & lsb_select[15];
  assign at_bottom = msb_select[0] & lsb_select[0];

  control control (
    .rst_n, .inc, .dec, .ack, .ready, .at_top, .at_bottom,
    .shift, .direction, .start
  );

  lsb_ring lsb_ring (
    .rst_n, .strobe(shift), .up(direction), .select(lsb_select)
  );

  msb_chain msb_chain (
    .rst_n, .strobe(shift), .up(direction),
    .lsb_top(lsb_select[15]), .lsb_bottom(lsb_select[0]),
    .select(msb_select)
  );

  encoder encoder (.msb_select, .lsb_select, .code);

endmodule
