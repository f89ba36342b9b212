`timescale 1ns/1ps

module reset_test;

  localparam real lsb_v   = 3.125e-3;
  localparam real vrefl_v = 0.2;
  localparam int  phases  = 8;
  localparam int  widths  = 5;
  localparam int  outputs = 13;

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

  bootick_model model (
    .vin_source, .ack, .rst_n, .change, .direction, .code, .vdac
  );

  processor #(.seed(23)) processor (.change, .ack, .busy, .overlaps);

  reference_quantizer quantizer (.vin(vin_source), .rst_n, .state, .ups, .downs);

  token_checker protocol (
    .rst_n, .shift(model.shift), .start(model.start), .ready(model.ready),
    .armed(model.logic_core.control.armed), .change, .ack, .busy, .direction, .code,
    .holdoff_s(model.holdoff_s), .failures(checker_failures), .up_tokens, .down_tokens
  );

  real widths_ns [0:widths-1] = '{5.0, 10.0, 20.0, 50.0, 100.0};

  string phase_names [1:phases] = '{
    "shift high before change",
    "change high before ack",
    "change and ack high",
    "ack high after change fell",
    "holdoff running after the handshake",
    "start and ready high",
    "ready high after start fell",
    "armed, start and ready low"
  };

  task fail(input string what);
    bench_failures++;
    $display("failure at %0.3f ns: %s", $realtime, what);
  endtask

  // unknown outputs of the model and of its logic, each counted once
  string output_names [0:outputs-1] = '{
    "change", "direction", "code", "vdac", "inc", "dec", "ready",
    "logic shift", "logic direction", "logic start", "logic msb_select", "logic lsb_select", "logic code"
  };
  logic [outputs-1:0] unknown = '0;
  logic watching = 1'b0;

  function automatic logic [outputs-1:0] unknown_now();
    unknown_now = {
      ^model.logic_core.code === 1'bx,
      ^model.logic_core.lsb_select === 1'bx,
      ^model.logic_core.msb_select === 1'bx,
      ^model.logic_core.start === 1'bx,
      ^model.logic_core.direction === 1'bx,
      ^model.logic_core.shift === 1'bx,
      ^model.ready === 1'bx,
      ^model.dec === 1'bx,
      ^model.inc === 1'bx,
      vdac != vdac || vdac < vrefl_v - lsb_v || vdac > vrefl_v + 129 * lsb_v,
      ^code === 1'bx,
      ^direction === 1'bx,
      ^change === 1'bx
    };
  endfunction

  task look();
    logic [outputs-1:0] seen;
    seen = unknown_now();
    for (int i = 0; i < outputs; i++)
      if (seen[i] && !unknown[i]) begin
        unknown[i] = 1'b1;
        $display("unknown at %0.3f ns: %s", $realtime, output_names[i]);
      end
  endtask

  // every grid step and every edge, from 100 ns into the first reset
  initial begin
    #100 watching = 1'b1;
    forever begin
      look();
      #1;
    end
  end

  always @(change or direction or code or model.inc or model.dec or model.ready or model.logic_core.shift
           or model.logic_core.start or model.logic_core.msb_select or model.logic_core.lsb_select)
    if (watching)
      look();

  // phases of both handshakes
  function automatic logic in_phase(input integer phase);
    case (phase)
      1: in_phase = model.shift === 1'b1 && change === 1'b0;
      2: in_phase = change === 1'b1 && ack === 1'b0;
      3: in_phase = change === 1'b1 && ack === 1'b1;
      4: in_phase = change === 1'b0 && ack === 1'b1;
      5: in_phase = model.start === 1'b1 && model.ready === 1'b0 && ack === 1'b0 && change === 1'b0
                    && model.shift === 1'b0;
      6: in_phase = model.start === 1'b1 && model.ready === 1'b1;
      7: in_phase = model.start === 1'b0 && model.ready === 1'b1;
      8: in_phase = model.start === 1'b0 && model.ready === 1'b0 && model.logic_core.control.armed === 1'b1;
      default: in_phase = 1'b0;
    endcase
  endfunction

  task reach(input integer phase);
    case (phase)
      1: begin @(posedge model.shift); #1; end
      2: begin @(posedge change); #10; end
      3: begin @(posedge ack); #1; end
      4: begin @(negedge change); #10; end
      5: begin @(negedge ack); #100; end
      6: begin @(posedge model.ready); #1; end
      7: begin @(negedge model.start); #1; end
      8: begin @(negedge model.ready); #10; end
    endcase
  endtask

  // a late fall of ack keeps start high past the holdoff, the only way to
  // reach start and ready high together with tokens running
  task set_processor(input integer phase);
    processor.fixed_rise_ns = 20.0;
    processor.fixed_fall_ns = phase == 6 ? 400.0 : 20.0;
  endtask

  integer ups_before;
  integer downs_before;
  integer up_tokens_before;
  integer down_tokens_before;
  logic   reached;

  task pulse(input integer phase, input real width_ns, input real position);
    string label;
    label = $sformatf("%0.0f ns reset, %s", width_ns, phase_names[phase]);
    set_processor(phase);
    vin_source = vrefl_v + position * lsb_v;

    reached = 1'b0;
    fork
      begin
        reach(phase);
        reached = 1'b1;
      end
      #20000;
    join_any
    disable fork;
    if (!reached || !in_phase(phase))
      fail({label, ": phase not reached"});

    rst_n = 1'b0;
    ups_before = ups;
    downs_before = downs;
    up_tokens_before = up_tokens;
    down_tokens_before = down_tokens;
    #(width_ns - 0.001);
    if (code !== 7'd64 || change !== 1'b0 || direction !== 1'b0 || model.start !== 1'b1)
      fail($sformatf("%s: code %0d, change %b, direction %b, start %b under reset",
                     label, code, change, direction, model.start));
    #0.001 rst_n = 1'b1;

    #12000;
    if (code !== state)
      fail($sformatf("%s: code %0d at rest, quantizer %0d", label, code, state));
    if (up_tokens - up_tokens_before != ups - ups_before
        || down_tokens - down_tokens_before != downs - downs_before)
      fail($sformatf("%s: %0d up and %0d down tokens against %0d and %0d crossings", label,
                     up_tokens - up_tokens_before, down_tokens - down_tokens_before,
                     ups - ups_before, downs - downs_before));
  endtask

  integer cases = 0;

  initial begin
    rst_n = 1'b0;
    vin_source = vrefl_v + 64.5 * lsb_v;
    #2000 rst_n = 1'b1;
    #2000;
    if (code !== 7'd64)
      fail($sformatf("code %0d after the first reset", code));

    // runs of six tokens up and down from code 64
    for (int phase = 1; phase <= phases; phase++)
      for (int w = 0; w < widths; w++) begin
        pulse(phase, widths_ns[w], (phase + w) % 2 ? 70.5 : 57.5);
        cases++;
      end

    $display("reset test: %0d pulses, %0d up and %0d down tokens", cases, up_tokens, down_tokens);
    $display("failures = %0d", checker_failures + overlaps + bench_failures);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
