`timescale 1ns/10ps

module bootick_flow (
  input  logic        rst_n,
  input  logic        inc,
  input  logic        dec,
  input  logic        ack,
  input  logic        ready,
  output logic        shift,
  output logic        direction,
  output logic        start,
  output logic        change,
  output logic [7:0]  msb_select,
  output logic [15:0] lsb_select,
  output logic [6:0]  code
);

  logic [9:0] shift_late;

  bootick_logic logic_core (
    .rst_n, .inc, .dec, .ack, .ready,
    .shift, .direction, .start, .msb_select, .lsb_select, .code
  );

  // token delay, as in the whole circuit
  sky130_fd_sc_hd__dlygate4sd3_1 delay_change0 (.A(shift),         .X(shift_late[0]));
  sky130_fd_sc_hd__dlygate4sd3_1 delay_change1 (.A(shift_late[0]), .X(shift_late[1]));
  sky130_fd_sc_hd__dlygate4sd3_1 delay_change2 (.A(shift_late[1]), .X(shift_late[2]));
  sky130_fd_sc_hd__dlygate4sd3_1 delay_change3 (.A(shift_late[2]), .X(shift_late[3]));
  sky130_fd_sc_hd__dlygate4sd3_1 delay_change4 (.A(shift_late[3]), .X(shift_late[4]));
  sky130_fd_sc_hd__dlygate4sd3_1 delay_change5 (.A(shift_late[4]), .X(shift_late[5]));
  sky130_fd_sc_hd__dlygate4sd3_1 delay_change6 (.A(shift_late[5]), .X(shift_late[6]));
  sky130_fd_sc_hd__dlygate4sd3_1 delay_change7 (.A(shift_late[6]), .X(shift_late[7]));
  sky130_fd_sc_hd__dlygate4sd3_1 delay_change8 (.A(shift_late[7]), .X(shift_late[8]));
  sky130_fd_sc_hd__dlygate4sd3_1 delay_change9 (.A(shift_late[8]), .X(shift_late[9]));

  sky130_fd_sc_hd__buf_2 out_change (.A(shift_late[9]), .X(change));

endmodule
