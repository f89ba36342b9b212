`timescale 1ns/10ps

module msb_chain (
  input  logic       rst_n,
  input  logic       strobe,
  input  logic       up,
  input  logic       lsb_top,
  input  logic       lsb_bottom,
  output logic [7:0] select
);

  // reset to unit 4, the middle of the span (code 64)
  always_ff @(posedge strobe or negedge rst_n)
    if (!rst_n)
      select <= 8'b0001_0000;
    else if (up && lsb_top)
      select <= {select[6:0], 1'b0};
    else if (!up && lsb_bottom)
      select <= {1'b0, select[7:1]};

endmodule
