`timescale 1ns/1ps

module bootick_tb;

  localparam real step_ns  = 1.0;
  localparam real reset_ns = 2000.0;

  real        vin_source = 0.0;
  logic       ack        = 1'b0;
  logic       rst_n;
  logic       change;
  logic       direction;
  logic [6:0] code;
  real        vdac;

  bootick_model #(.step_s(step_ns * 1e-9)) model (
    .vin_source, .ack, .rst_n, .change, .direction, .code, .vdac
  );

  string  input_path;
  string  events_path;
  real    stop_s;
  real    ack_s = 1e-9;
  integer input_file;
  integer events_file;
  integer input_line = 0;
  logic   started    = 1'b0;

  function automatic real seconds_argument(input string name, input logic required, input real fallback);
    string text, extra;
    real value;
    seconds_argument = fallback;
    if (!$value$plusargs({name, "=%s"}, text)) begin
      if (required)
        $fatal(1, "bootick_tb: +%s=SECONDS is required", name);
    end else if ($sscanf(text, "%f %s", value, extra) != 1 || value < 0.0)
      $fatal(1, "bootick_tb: +%s=%s is not a time in seconds", name, text);
    else
      seconds_argument = value;
  endfunction

  // input points
  task read_point(output logic found, output real time_s, output real volts);
    string line, word, extra;
    found = 1'b0;
    while (!found && $fgets(line, input_file) > 0) begin
      input_line++;
      word = "";
      if ($sscanf(line, "%s", word) < 1 || word.substr(0, 0) == "#")
        continue;
      if ($sscanf(line, "%f %f %s", time_s, volts, extra) != 2)
        $fatal(1, "bootick_tb: %s line %0d: expected TIME VOLTS, read %s", input_path, input_line,
               model.without_newline(line));
      found = 1'b1;
    end
  endtask

  real  now_s;
  real  t0, v0, t1, v1;
  logic more;

  // each update lands half a step before the model samples, with the value
  // at the sample time, so the two grids never race
  initial begin
    if (!$value$plusargs("input=%s", input_path))
      $fatal(1, "bootick_tb: +input=FILE is required");
    if (!$value$plusargs("events=%s", events_path))
      $fatal(1, "bootick_tb: +events=FILE is required");
    stop_s = seconds_argument("stop", 1'b1, 0.0);
    ack_s  = seconds_argument("ack", 1'b0, 1e-9);
    if (stop_s <= 0.0)
      $fatal(1, "bootick_tb: +stop must be positive");

    input_file = $fopen(input_path, "r");
    if (input_file == 0)
      $fatal(1, "bootick_tb: cannot open input file %s", input_path);
    events_file = $fopen(events_path, "w");
    if (events_file == 0)
      $fatal(1, "bootick_tb: cannot write events file %s", events_path);

    read_point(more, t0, v0);
    if (!more)
      $fatal(1, "bootick_tb: %s holds no points", input_path);
    read_point(more, t1, v1);
    if (more && t1 <= t0)
      $fatal(1, "bootick_tb: %s line %0d: time does not increase", input_path, input_line);
    vin_source = v0;

    #(step_ns / 2);
    forever begin
      now_s = ($realtime + step_ns / 2) * 1e-9;
      while (more && now_s >= t1) begin
        t0 = t1;
        v0 = v1;
        read_point(more, t1, v1);
        if (more && t1 <= t0)
          $fatal(1, "bootick_tb: %s line %0d: time does not increase", input_path, input_line);
      end
      if (!more || now_s <= t0)
        vin_source = v0;
      else
        vin_source = v0 + (v1 - v0) * (now_s - t0) / (t1 - t0);
      #(step_ns);
    end
  end

  // reset and acknowledge
  // rst_n starts unknown so that its fall at time zero is an edge
  initial begin
    rst_n = 1'b0;
    #(reset_ns) rst_n = 1'b1;
  end

  always @(change)
    ack <= #(ack_s * 1e9) change;

  // events
  initial begin
    #0.001;
    if (^code === 1'bx)
      $fatal(1, "bootick_tb: code unknown after reset");
    $fwrite(events_file, "start 0 %0d\n", code);
    started = 1'b1;
    #(stop_s * 1e9 - 0.001);
    $fwrite(events_file, "end %.12e %0d\n", $realtime * 1e-9, code);
    $fclose(events_file);
    $finish;
  end

  always @(code)
    if (started)
      $fwrite(events_file, "code %.12e %0d\n", $realtime * 1e-9, code);

  always @(posedge change)
    if (started) begin
      if (direction)
        $fwrite(events_file, "token %.12e +1\n", $realtime * 1e-9);
      else
        $fwrite(events_file, "token %.12e -1\n", $realtime * 1e-9);
    end

endmodule
