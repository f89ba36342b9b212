`timescale 1ns/10ps

module lsb_ring (
  input  logic        rst_n,
  input  logic        strobe,
  input  logic        up,
  output logic [15:0] select
);

  always_ff @(posedge strobe or negedge rst_n)
    if (!rst_n)
      select <= 16'h0001;
    else if (up)
      select <= {select[14:0], select[15]};
    else
      select <= {select[0], select[15:1]};

endmodule
