`timescale 1ns/1ps

module logic_bench;

  localparam real lsb_v   = 3.125e-3;
  localparam real vrefl_v = 0.2;
  localparam real pi      = 3.14159265358979;

  real        vin_source = 0.0;
  logic       rst_n;
  logic       ack;
  logic       busy;
  logic       change;
  logic       direction;
  logic [6:0] code;
  real        vdac;
  integer     overlaps;
  integer     checker_failures;
  integer     up_tokens;
  integer     down_tokens;
  integer     state;
  integer     ups;
  integer     downs;
  integer     bench_failures = 0;
  integer     checkpoints    = 0;

  bootick_model model (
    .vin_source, .ack, .rst_n, .change, .direction, .code, .vdac
  );

  processor #(.seed(11)) processor (.change, .ack, .busy, .overlaps);

  reference_quantizer quantizer (.vin(vin_source), .rst_n, .state, .ups, .downs);

  token_checker protocol (
    .rst_n, .shift(model.shift), .start(model.start), .ready(model.ready),
    .armed(model.logic_core.control.armed), .change, .ack, .busy, .direction, .code,
    .holdoff_s(model.holdoff_s), .failures(checker_failures), .up_tokens, .down_tokens
  );

  function automatic real level(input real position);
    level = vrefl_v + position * lsb_v;
  endfunction

  // stimulus
  task step_to(input real position);
    vin_source = level(position);
  endtask

  task ramp_to(input real position, input real volts_per_us);
    real from_v, to_v, duration_ns;
    from_v = vin_source;
    to_v = level(position);
    duration_ns = (to_v > from_v ? to_v - from_v : from_v - to_v) / volts_per_us * 1e3;
    for (real t = 1.0; t < duration_ns; t += 1.0) begin
      #1 vin_source = from_v + (to_v - from_v) * t / duration_ns;
    end
    #1 vin_source = to_v;
  endtask

  task sine_period(input real centre, input real amplitude, input real frequency_hz);
    real period_ns;
    period_ns = 1e9 / frequency_hz;
    for (real t = 0.0; t < period_ns; t += 1.0) begin
      vin_source = level(centre + amplitude * $sin(2.0 * pi * t / period_ns));
      #1;
    end
    step_to(centre);
  endtask

  // one token per crossing, checked once the loop has come to rest
  task rest(input string name, input real hold_ns);
    #(hold_ns);
    checkpoints++;
    if (code !== state) begin
      bench_failures++;
      $display("failure at %0.3f ns: %s: code %0d, quantizer %0d", $realtime, name, code, state);
    end
    if (up_tokens != ups || down_tokens != downs) begin
      bench_failures++;
      $display("failure at %0.3f ns: %s: %0d up and %0d down tokens against %0d and %0d crossings",
               $realtime, name, up_tokens, down_tokens, ups, downs);
    end
  endtask

  initial begin
    rst_n = 1'b0;
    step_to(64.5);
    #2000;
    if (code !== 7'd64 || change !== 1'b0 || direction !== 1'b0) begin
      bench_failures++;
      $display("failure at %0.3f ns: code %0d, change %b, direction %b under reset", $realtime, code, change, direction);
    end
    rst_n = 1'b1;
    rest("still inside the window", 4000);

    // steps of 10 and 16 LSB landing 0.1, 0.5 and 0.9 LSB past a level
    step_to(74.1);
    rest("10 up, 0.1 past", 12000);
    step_to(58.5);
    rest("16 down, 0.5 past", 14000);
    step_to(68.9);
    rest("10 up, 0.9 past", 12000);
    step_to(52.1);
    rest("16 down, 0.9 past", 14000);
    step_to(63.1);
    rest("10 up, 0.1 past", 12000);
    step_to(47.9);
    rest("16 down, 0.1 past", 14000);
    step_to(64.5);
    rest("16 up, 0.5 past", 14000);
    step_to(54.5);
    rest("10 down, 0.5 past", 12000);

    // ramps across the boundaries at 64, 80 and 96, within and beyond the loop's rate
    ramp_to(100.5, 6.1e-3);
    rest("ramp up at 6.1 mV/us", 10000);
    ramp_to(60.5, 6.1e-3);
    rest("ramp down at 6.1 mV/us", 10000);
    ramp_to(90.5, 30e-3);
    rest("ramp up at 30 mV/us", 20000);

    // clipping at both ends
    ramp_to(131.5, 30e-3);
    rest("clipped above the span", 30000);
    step_to(125.5);
    rest("back inside below the top", 4000);
    step_to(130.0);
    rest("clipped again", 4000);
    step_to(-3.2);
    rest("full-span step to below the span", 75000);
    step_to(0.5);
    rest("inside the bottom window", 4000);
    step_to(1.5);
    rest("one up from the bottom", 4000);
    step_to(-5.0);
    rest("clipped below the span", 4000);
    step_to(64.3);
    rest("step to mid-span", 40000);

    // test sine
    sine_period(64.0, 62.5, 5e3);
    rest("one period of the test sine", 10000);

    $display("logic bench: %0d up and %0d down tokens, %0d checkpoints", up_tokens, down_tokens, checkpoints);
    $display("failures = %0d", checker_failures + overlaps + bench_failures);
    $finish;
  end

endmodule
