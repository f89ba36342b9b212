`timescale 1ns/1ps

// downstream processor: a four-phase partner of change with seeded delays
module processor #(
  parameter integer seed = 1
) (
  input  logic change,
  output logic ack,
  output logic busy,
  output integer overlaps
);

  real listed_ns [0:5] = '{0.0, 1.0, 2.0, 5.0, 20.0, 50.0};
  real fixed_rise_ns = -1.0;
  real fixed_fall_ns = -1.0;
  real rise_ns;
  real fall_ns;
  integer answered = 0;
  integer state = seed;
  event request;

  initial begin
    ack = 1'b0;
    busy = 1'b0;
    overlaps = 0;
  end

  function automatic real drawn_ns();
    drawn_ns = ($unsigned($random(state)) % 50001) / 1000.0;
  endfunction

  // every pair of listed delays first, then seeded delays of 0 to 50 ns
  task pick_delays();
    if (answered < 36) begin
      rise_ns = listed_ns[answered % 6];
      fall_ns = listed_ns[(answered / 6) % 6];
    end else begin
      rise_ns = drawn_ns();
      fall_ns = drawn_ns();
    end
    if (fixed_rise_ns >= 0.0)
      rise_ns = fixed_rise_ns;
    if (fixed_fall_ns >= 0.0)
      fall_ns = fixed_fall_ns;
    answered++;
  endtask

  always @(posedge change)
    if (busy)
      overlaps++;
    else begin
      busy = 1'b1;
      -> request;
    end

  always begin
    @(request);
    pick_delays();
    #(rise_ns) ack = 1'b1;
    wait (change === 1'b0);
    #(fall_ns) ack = 1'b0;
    busy = 1'b0;
  end

endmodule

// ideal level-crossing quantizer with a one-LSB guard
module reference_quantizer (
  input  real    vin,
  input  logic   rst_n,
  output integer state,
  output integer ups,
  output integer downs
);

  localparam real lsb_v   = 3.125e-3;
  localparam real vrefl_v = 0.2;

  initial begin
    state = 64;
    ups = 0;
    downs = 0;
  end

  always @(vin or rst_n)
    if (rst_n !== 1'b1)
      state = 64;
    else begin
      while (state < 127 && vin > vrefl_v + (state + 1) * lsb_v) begin
        state++;
        ups++;
      end
      while (state > 0 && vin < vrefl_v + (state - 1) * lsb_v) begin
        state--;
        downs++;
      end
    end

endmodule

// token protocol at the ports and the holdoff handshake inside
module token_checker (
  input  logic       rst_n,
  input  logic       shift,
  input  logic       start,
  input  logic       ready,
  input  logic       armed,
  input  logic       change,
  input  logic       ack,
  input  logic       busy,
  input  logic       direction,
  input  logic [6:0] code,
  input  real        holdoff_s,
  output integer     failures,
  output integer     up_tokens,
  output integer     down_tokens
);

  integer last_code      = 64;
  integer code_at_token  = 64;
  real    code_moved_ns  = 0.0;
  real    turned_ns      = 0.0;
  real    start_rose_ns  = 0.0;
  logic   shift_moved    = 1'b0;
  logic   start_fell     = 1'b0;
  logic   ready_fell     = 1'b0;
  logic   interrupted    = 1'b0;
  logic   change_high    = 1'b0;
  real    reset_fell_ns  = 0.0;

  initial begin
    failures = 0;
    up_tokens = 0;
    down_tokens = 0;
  end

  task fail(input string what);
    failures++;
    if (failures <= 30)
      $display("failure at %0.3f ns: %s", $realtime, what);
  endtask

  // reset
  always @(negedge rst_n) begin
    interrupted = shift === 1'b1 || change === 1'b1;
    reset_fell_ns = $realtime;
  end

  always @(posedge rst_n) begin
    code_at_token = 64;
    start_fell = 1'b0;
    ready_fell = 1'b0;
  end

  // code moves once a shift, one LSB in the token's direction
  always @(code) begin
    if (rst_n !== 1'b1) begin
      if (code !== 7'd64 && $realtime > reset_fell_ns)
        fail($sformatf("code %0d under reset", code));
    end else if (shift !== 1'b1 || shift_moved)
      fail($sformatf("code moved from %0d to %0d without a shift edge", last_code, code));
    else if (code !== last_code + (direction ? 1 : -1))
      fail($sformatf("code stepped from %0d to %0d with direction %b", last_code, code, direction));
    shift_moved = 1'b1;
    last_code = code;
    code_moved_ns = $realtime;
  end

  // direction follows inc only while the controller is armed
  always @(direction) begin
    if (rst_n === 1'b1 && armed !== 1'b1)
      fail($sformatf("direction turned to %b while the controller was not armed", direction));
    turned_ns = $realtime;
  end

  always @(posedge shift) begin
    if (rst_n !== 1'b1)
      fail("shift rose under reset");
    if (!start_fell || !ready_fell)
      fail("token before the last holdoff handshake closed");
    if (ready !== 1'b0)
      fail("token met a stale ready");
    if (ack !== 1'b0 || busy)
      fail("token met the acknowledge of an earlier one");
    if (change !== 1'b0)
      fail("token with change still high");
    start_fell = 1'b0;
    ready_fell = 1'b0;
    shift_moved = 1'b0;
    interrupted = 1'b0;
  end

  // token at the ports
  always @(posedge change) begin
    change_high = 1'b1;
    if (direction === 1'b1)
      up_tokens++;
    else
      down_tokens++;
    if (rst_n !== 1'b1)
      fail("change rose under reset");
    if (ack !== 1'b0)
      fail("change rose with ack high");
    if (start !== 1'b1)
      fail("change rose with start low");
    if (ready !== 1'b0)
      fail("change rose with ready high");
    if (^{code, direction} === 1'bx)
      fail("code or direction unknown as change rose");
    if (code_moved_ns >= $realtime || turned_ns >= $realtime)
      fail("code or direction moved as change rose");
    if (code !== code_at_token + (direction ? 1 : -1))
      fail($sformatf("token %b moved code from %0d to %0d", direction, code_at_token, code));
    code_at_token = code;
  end

  always @(negedge change) begin
    if (interrupted)
      interrupted = 1'b0;
    else if (change_high && ack !== 1'b1)
      fail("change fell before ack rose");
    change_high = 1'b0;
  end

  // holdoff handshake
  always @(posedge start) begin
    start_rose_ns = $realtime;
    if (rst_n === 1'b1 && shift !== 1'b1)
      fail("start rose without a token");
    if (rst_n === 1'b1 && ready !== 1'b0)
      fail("start rose with ready still high");
  end

  always @(negedge start) begin
    if (rst_n !== 1'b1)
      fail("start fell under reset");
    if (ready !== 1'b1)
      fail("start fell before ready rose");
    if (ack !== 1'b0 || change !== 1'b0)
      fail("start fell before the token's handshake was over");
    start_fell = 1'b1;
    ready_fell = 1'b0;
  end

  always @(posedge ready) begin
    if (start !== 1'b1)
      fail("ready rose with start low");
    if ($realtime - start_rose_ns < holdoff_s * 1e9 - 0.001)
      fail($sformatf("ready rose %0.3f ns after start", $realtime - start_rose_ns));
  end

  always @(negedge ready)
    if (start === 1'b0)
      ready_fell = start_fell;

  always @(posedge armed)
    if (ready !== 1'b0 || start !== 1'b0 || ack !== 1'b0 || change !== 1'b0)
      fail("controller armed before the holdoff handshake closed");

endmodule
