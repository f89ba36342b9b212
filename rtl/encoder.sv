`timescale 1ns/10ps

module encoder (
  input  logic [7:0]  msb_select,
  input  logic [15:0] lsb_select,
  output logic [6:0]  code
);

  logic [2:0] msb_index;
  logic [3:0] lsb_index;

  always_comb begin
    msb_index = '0;
    for (int i = 0; i < 8; i++)
      if (msb_select[i])
        msb_index = msb_index | 3'(i);
    lsb_index = '0;
    for (int i = 0; i < 16; i++)
      if (lsb_select[i])
        lsb_index = lsb_index | 4'(i);
  end

  assign code = {msb_index, lsb_index};

endmodule
