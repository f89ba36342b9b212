`timescale 1ns/1ps

module bootick_model #(
  parameter real step_s = 1e-9
) (
  input  real        vin_source,
  input  logic       ack,
  input  logic       rst_n,
  output logic       change,
  output logic       direction,
  output logic [6:0] code,
  output real        vdac
);

  localparam real lsb_v   = 3.125e-3;
  localparam real vrefl_v = 0.2;
  localparam real step_ns = step_s * 1e9;

  // block parameters, nominal until a file is read
  real upper_offset_v     = 0.0;
  real upper_hysteresis_v = 0.0;
  real upper_delay_s      = 40e-9;
  real upper_charge_vs    = 200e-12;
  real lower_offset_v     = 0.0;
  real lower_hysteresis_v = 0.0;
  real lower_delay_s      = 40e-9;
  real lower_charge_vs    = 200e-12;
  real noise_v            = 80e-6;
  real source_tau_s       = 23e-9;
  real settle_tau_s       = 65e-9;
  real holdoff_s          = 320e-9;
  real ready_reset_s      = 5e-9;
  real change_s           = 3e-9;

  real tap_top    [0:127];
  real tap_bottom [0:127];
  real tap_guard  [0:127];

  localparam int scalar_count = 14;
  string scalar_names [0:scalar_count-1] = '{
    "upper_offset_v", "upper_hysteresis_v", "upper_delay_s", "upper_charge_vs",
    "lower_offset_v", "lower_hysteresis_v", "lower_delay_s", "lower_charge_vs",
    "noise_v", "source_tau_s", "settle_tau_s", "holdoff_s", "ready_reset_s", "change_s"
  };

  logic loaded = 1'b0;

  // logic
  logic        inc   = 1'b0;
  logic        dec   = 1'b0;
  logic        ready = 1'b0;
  logic        shift;
  logic        start;
  logic [7:0]  msb_select;
  logic [15:0] lsb_select;

  bootick_logic logic_core (
    .rst_n, .inc, .dec, .ack, .ready,
    .shift, .direction, .start, .msb_select, .lsb_select, .code
  );

  // parameter file
  function automatic integer scalar_index(input string name);
    scalar_index = -1;
    for (int i = 0; i < scalar_count; i++)
      if (scalar_names[i] == name)
        scalar_index = i;
  endfunction

  task automatic set_scalar(input integer index, input real value);
    case (index)
      0:  upper_offset_v     = value;
      1:  upper_hysteresis_v = value;
      2:  upper_delay_s      = value;
      3:  upper_charge_vs    = value;
      4:  lower_offset_v     = value;
      5:  lower_hysteresis_v = value;
      6:  lower_delay_s      = value;
      7:  lower_charge_vs    = value;
      8:  noise_v            = value;
      9:  source_tau_s       = value;
      10: settle_tau_s       = value;
      11: holdoff_s          = value;
      12: ready_reset_s      = value;
      13: change_s           = value;
    endcase
  endtask

  // offsets, noise and hysteresis in volts, times in seconds, charges in volt-seconds;
  // the bounds catch a value written in mV or ns
  function automatic string scalar_range_error(input integer index, input real value);
    scalar_range_error = "";
    if (index == 0 || index == 4) begin
      if (value <= -0.1 || value >= 0.1)
        scalar_range_error = "lies outside -0.1 to 0.1 V";
    end else if (index == 1 || index == 5 || index == 8) begin
      if (value < 0.0 || value >= 0.1)
        scalar_range_error = "lies outside 0 to 0.1 V";
    end else if (index == 3 || index == 7) begin
      if (value < 0.0 || value >= 1e-6)
        scalar_range_error = "lies outside 0 to 1e-6 V s";
    end else if (index == 11) begin
      if (value <= 0.0 || value >= 1e-3)
        scalar_range_error = "lies outside 0 (excluded) to 1e-3 s";
    end else if (value < 0.0 || value >= 1e-3)
      scalar_range_error = "lies outside 0 to 1e-3 s";
  endfunction

  function automatic string without_newline(input string line);
    string text;
    text = line;
    while (text.len() > 0 && (text.substr(text.len() - 1, text.len() - 1) == "\n" ||
                              text.substr(text.len() - 1, text.len() - 1) == "\r"))
      text = text.substr(0, text.len() - 2);
    without_newline = text;
  endfunction

  task automatic read_parameters(input string path);
    integer file, count, line_number, errors, index;
    string line, word, extra, range_error, missing;
    real value, tap_number, top, bottom, guard;
    bit [scalar_count-1:0] scalar_given;
    bit tap_given [0:127];

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "bootick_model: cannot open parameter file %s", path);
    line_number = 0;
    errors = 0;
    scalar_given = '0;
    for (int k = 0; k < 128; k++)
      tap_given[k] = 1'b0;

    while ($fgets(line, file) > 0) begin
      line_number++;
      line = without_newline(line);
      word = "";
      extra = "";
      count = $sscanf(line, "%s", word);
      if (count < 1 || word.substr(0, 0) == "#")
        continue;

      if (word == "tap") begin
        count = $sscanf(line, "%s %f %f %f %f %s", word, tap_number, top, bottom, guard, extra);
        if (count != 5 || tap_number != $rtoi(tap_number) || tap_number < 0 || tap_number > 127) begin
          $display("bootick_model: %s line %0d: garbled tap line: %s", path, line_number, line);
          errors++;
        end else if (tap_given[$rtoi(tap_number)]) begin
          $display("bootick_model: %s line %0d: tap %0d given twice", path, line_number, $rtoi(tap_number));
          errors++;
        end else if (top < 0.0 || top > 1.8 || bottom < 0.0 || bottom > 1.8 || guard < 0.0 || guard > 1.8) begin
          $display("bootick_model: %s line %0d: tap %0d lies outside 0 to 1.8 V", path, line_number, $rtoi(tap_number));
          errors++;
        end else begin
          tap_given[$rtoi(tap_number)] = 1'b1;
          tap_top[$rtoi(tap_number)]    = top;
          tap_bottom[$rtoi(tap_number)] = bottom;
          tap_guard[$rtoi(tap_number)]  = guard;
        end
        continue;
      end

      index = scalar_index(word);
      count = $sscanf(line, "%s %f %s", word, value, extra);
      if (index < 0) begin
        $display("bootick_model: %s line %0d: unknown name %s", path, line_number, word);
        errors++;
      end else if (count != 2) begin
        $display("bootick_model: %s line %0d: garbled value of %s: %s", path, line_number, word, line);
        errors++;
      end else if (scalar_given[index]) begin
        $display("bootick_model: %s line %0d: %s given twice", path, line_number, word);
        errors++;
      end else begin
        range_error = scalar_range_error(index, value);
        if (range_error != "") begin
          $display("bootick_model: %s line %0d: %s %g %s", path, line_number, word, value, range_error);
          errors++;
        end
        scalar_given[index] = 1'b1;
        set_scalar(index, value);
      end
    end
    $fclose(file);

    for (int i = 0; i < scalar_count; i++)
      if (!scalar_given[i]) begin
        $display("bootick_model: %s: missing %s", path, scalar_names[i]);
        errors++;
      end
    missing = "";
    count = 0;
    for (int k = 0; k < 128; k++)
      if (!tap_given[k]) begin
        count++;
        if (count <= 8)
          missing = {missing, $sformatf(" %0d", k)};
      end
    if (count > 8)
      missing = {missing, " ..."};
    if (count > 0) begin
      $display("bootick_model: %s: missing %0d of 128 tap lines, codes%s", path, count, missing);
      errors++;
    end

    if (errors > 0)
      $fatal(1, "bootick_model: %0d error(s) in parameter file %s", errors, path);
  endtask

  // ideal string unless a file is given
  string parameter_path;

  initial begin
    for (int k = 0; k < 128; k++) begin
      tap_top[k]    = vrefl_v + (k + 1) * lsb_v;
      tap_bottom[k] = vrefl_v + k * lsb_v;
      tap_guard[k]  = vrefl_v + (k - 1) * lsb_v;
    end
    tap_guard[0] = vrefl_v;
    if ($value$plusargs("params=%s", parameter_path))
      read_parameters(parameter_path);
    loaded = 1'b1;
  end

  // dac level
  integer tap_code = 64;

  always @(code or loaded)
    if (loaded && ^code !== 1'bx) begin
      tap_code = code;
      vdac = tap_bottom[code];
    end

  function automatic real nonnegative(input real delay_ns);
    nonnegative = delay_ns > 0.0 ? delay_ns : 0.0;
  endfunction

  // token delay
  // change is shift through delay cells, so a shift pulse shorter than
  // change_s (only reset makes one) is swallowed
  integer change_ticket = 0;

  task automatic change_follow(input integer ticket, input real edge_ns);
    wait (loaded);
    #(nonnegative(edge_ns + change_s * 1e9 - $realtime));
    if (ticket == change_ticket)
      change = shift;
  endtask

  always @(shift) begin
    change_ticket++;
    fork
      change_follow(change_ticket, $realtime);
    join_none
  end

  // holdoff timer
  // start falling discharges the ramp at once, so a start that rises again
  // inside ready_reset_s still sees ready fall and waits a whole holdoff
  integer rise_ticket = 0;
  integer fall_ticket = 0;

  task automatic ready_rise(input integer ticket, input real edge_ns);
    wait (loaded);
    #(nonnegative(edge_ns + holdoff_s * 1e9 - $realtime));
    if (ticket == rise_ticket)
      ready = 1'b1;
  endtask

  task automatic ready_fall(input integer ticket, input real edge_ns);
    wait (loaded);
    #(nonnegative(edge_ns + ready_reset_s * 1e9 - $realtime));
    if (ticket == fall_ticket)
      ready = 1'b0;
  endtask

  always @(start) begin
    rise_ticket++;
    if (start === 1'b1)
      fork
        ready_rise(rise_ticket, $realtime);
      join_none
    else if (start === 1'b0) begin
      fall_ticket++;
      fork
        ready_fall(fall_ticket, $realtime);
      join_none
    end
  end

  // analog state
  real now_s;
  real vin;
  real vtop;
  real vguard;
  real source_decay;
  real settle_decay;
  real upper_overdrive;
  real lower_overdrive;
  real upper_charge   = 0.0;
  real lower_charge   = 0.0;
  real upper_fire_s   = 0.0;
  real lower_fire_s   = 0.0;
  logic upper_pending = 1'b0;
  logic lower_pending = 1'b0;

  // one comparator on the grid: held deasserted while start is high (or
  // unknown), releases past its band, and asserts delay_s after the integral
  // of the overdrive reaches charge_vs; each sample holds for the step after it
  task decide(input real overdrive, input real hysteresis_v, input real delay_s, input real charge_vs,
              inout logic decision, inout real charge, inout logic pending, inout real fire_s);
    if (start !== 1'b0) begin
      decision = 1'b0;
      charge = 0.0;
      pending = 1'b0;
    end else if (decision) begin
      if (overdrive < -hysteresis_v)
        decision = 1'b0;
    end else if (overdrive <= 0.0) begin
      charge = 0.0;
      pending = 1'b0;
    end else begin
      if (!pending && charge + overdrive * step_s >= charge_vs) begin
        pending = 1'b1;
        fire_s = now_s + (charge_vs - charge) / overdrive + delay_s;
      end
      charge = charge + overdrive * step_s;
      if (pending && now_s >= fire_s - 1e-15)
        decision = 1'b1;
    end
  endtask

  initial begin
    wait (loaded);
    source_decay = source_tau_s > 0.0 ? $exp(-step_s / source_tau_s) : 0.0;
    settle_decay = settle_tau_s > 0.0 ? $exp(-step_s / settle_tau_s) : 0.0;
    vtop = tap_top[tap_code];
    vguard = tap_guard[tap_code];
    #(step_ns);
    vin = vin_source;

    forever begin
      now_s = $realtime * 1e-9;

      vin    = vin_source + (vin - vin_source) * source_decay;
      vtop   = tap_top[tap_code] + (vtop - tap_top[tap_code]) * settle_decay;
      vguard = tap_guard[tap_code] + (vguard - tap_guard[tap_code]) * settle_decay;

      upper_overdrive = (vin - vtop) - (upper_offset_v + upper_hysteresis_v / 2);
      lower_overdrive = (lower_offset_v - lower_hysteresis_v / 2) - (vin - vguard);
      decide(upper_overdrive, upper_hysteresis_v, upper_delay_s, upper_charge_vs,
             inc, upper_charge, upper_pending, upper_fire_s);
      decide(lower_overdrive, lower_hysteresis_v, lower_delay_s, lower_charge_vs,
             dec, lower_charge, lower_pending, lower_fire_s);

      #(step_ns);
    end
  end

endmodule
