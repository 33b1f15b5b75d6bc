`timescale 1ns / 1ps

module streak_row_model (
  input  wire ref_clk,
  input  wire dll_en,
  input  wire trig,
  input  wire win0,
  input  wire win1,
  input  wire arm,
  input  wire window,
  input  wire acc,
  input  wire rn_rst,
  input  wire sel,
  input  wire light,
  output reg  fired
);

  localparam int PIXELS = 16;
  localparam int TAPS = 20;
  localparam real LOCK_BAND_S = 40e-12;
  localparam real NEVER_S = 1.0;
  localparam real PI = 3.14159265358979323846;
  localparam int APERTURE_ITERATIONS = 50;
  localparam real APERTURE_TOLERANCE = 1e-12;

  // fitted parameters
  real tref_s, line_delay_min_s, loop_gain, line_error_s, t0_s;
  real tap_inl [1:TAPS];
  real start_delay [PIXELS];
  real stop_delay [PIXELS];
  real fired_delay_s, open_offset_s, close_offset_dim_s, close_offset_bright_s;
  real in_dim_v, in_bright_v, in_open_v, c_window_f;
  real acc_rise_delay_s, acc_fall_delay_s, acc_gate_delay_s, acc_short_s, acc_long_s;
  real dark_short_v [PIXELS];
  real dark_long_v [PIXELS];
  real gain_short [PIXELS];
  real gain_long [PIXELS];
  real feedthrough_v [PIXELS];
  real rn_reset_v [PIXELS];
  real follower_gain, follower_offset_v;
  real rn_slope, gain2_short, gain2_long;

  // bench light
  real light_peak_a, light_fwhm_s, light_delay_s;

  // master line
  real last_edge_s, reference_period_s, loop_delay_s, line_delay_s;
  integer enable_edges, lock_cycles;
  bit locked;

  // last launch
  reg launch_q;
  integer window_taps, launches;
  bit lit;
  real trigger_time_s;
  real tap_time_s [1:TAPS];
  real start_edge_s [PIXELS];
  real stop_edge_s [PIXELS];
  real open_s [PIXELS];
  real close_s [PIXELS];
  real in_stop_v [PIXELS];
  real charge [PIXELS];
  real copy_fall_s, copy_return_s;
  bit pending;

  // acc gate
  real acc_rise_s, acc_fall_s, acc_open_s, acc_close_s, acc_width_s;
  integer transfers;

  // readout
  real vrn [PIXELS];
  real signal_v [PIXELS];
  real col [PIXELS];

  function automatic real now_s();
    return $realtime * 1e-9;
  endfunction

  function automatic real delay_to_ns(input real at_s);
    return at_s > now_s() ? (at_s - now_s()) * 1e9 : 0.0;
  endfunction

  function automatic real magnitude(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  // error function
  // the rational form of Abramowitz and Stegun 7.1.26 is off by up to 1.5e-7 absolute, which is a
  // large part of a small difference of two arguments near zero (a wide pulse over a narrow
  // aperture), so the power series is used wherever it converges well and 7.1.26 only in the tail
  function automatic real erf(input real x);
    real z, term, sum, t, y;
    integer n;
    z = magnitude(x);
    if (z < 3.0) begin
      term = z;
      sum = z;
      for (n = 1; n < 100; n++) begin
        term = -term * z * z / n;
        sum += term / (2 * n + 1);
        if (magnitude(term) < 1e-17 * sum)
          break;
      end
      y = 2.0 / $sqrt(PI) * sum;
    end else begin
      t = 1.0 / (1.0 + 0.3275911 * z);
      y = 1.0 - t * (0.254829592 + t * (-0.284496736 + t * (1.421413741
            + t * (-1.453152027 + t * 1.061405429)))) * $exp(-z * z);
    end
    return x < 0.0 ? -y : y;
  endfunction

  // photocharge of the gaussian between two times
  function automatic real photocharge(input real from_s, input real to_s);
    real centre_s, sigma_s, scale_s;
    if (!lit || !(to_s > from_s))
      return 0.0;
    centre_s = trigger_time_s + light_delay_s;
    sigma_s = light_fwhm_s / (2.0 * $sqrt(2.0 * $ln(2.0)));
    scale_s = sigma_s * $sqrt(2.0);
    return light_peak_a * sigma_s * $sqrt(PI / 2.0)
           * (erf((to_s - centre_s) / scale_s) - erf((from_s - centre_s) / scale_s));
  endfunction

  // number syntax
  function automatic bit is_digit(input byte c);
    return c >= "0" && c <= "9";
  endfunction

  function automatic bit is_number(input string text);
    integer i, digits;
    i = 0;
    digits = 0;
    if (text.len() == 0)
      return 0;
    if (text[0] == "+" || text[0] == "-")
      i++;
    while (i < text.len() && is_digit(text[i])) begin
      i++;
      digits++;
    end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && is_digit(text[i])) begin
        i++;
        digits++;
      end
    end
    if (digits == 0)
      return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-"))
        i++;
      digits = 0;
      while (i < text.len() && is_digit(text[i])) begin
        i++;
        digits++;
      end
      if (digits == 0)
        return 0;
    end
    return i == text.len();
  endfunction

  function automatic bit is_index(input string text);
    integer i;
    if (text.len() == 0)
      return 0;
    for (i = 0; i < text.len(); i++)
      if (!is_digit(text[i]))
        return 0;
    return text == $sformatf("%0d", text.atoi());
  endfunction

  function automatic real real_plusarg(input string name, input real fallback);
    string text;
    if (!$value$plusargs({name, "=%s"}, text))
      return fallback;
    if (!is_number(text))
      $fatal(1, "streak_row_model: +%s=%s is not a number", name, text);
    return text.atoreal();
  endfunction

  // nominal values
  // round design figures at tt from the design's documents, not a fit, for runs without +params
  task automatic set_nominal();
    integer k, p;
    tref_s = 4e-9;
    line_delay_min_s = 1.9e-9;
    loop_gain = 0.14;
    line_error_s = -3.3e-12;
    t0_s = 0.93e-9;
    for (k = 1; k <= TAPS; k++)
      tap_inl[k] = 0.0;
    for (p = 0; p < PIXELS; p++) begin
      start_delay[p] = 0.0;
      stop_delay[p] = -24e-12;
      dark_short_v[p] = 10e-3;
      dark_long_v[p] = 22.5e-3;
      gain_short[p] = 3.84e12;
      gain_long[p] = 3.84e12;
      feedthrough_v[p] = 8e-3;
      rn_reset_v[p] = 1.8;
    end
    fired_delay_s = 0.5e-9;
    open_offset_s = -197e-12;
    close_offset_dim_s = -124e-12;
    close_offset_bright_s = -32e-12;
    in_dim_v = 0.33;
    in_bright_v = 0.14;
    in_open_v = 0.33;
    c_window_f = 32e-15;
    acc_rise_delay_s = 0.15e-9;
    acc_fall_delay_s = 0.1e-9;
    acc_gate_delay_s = 0.53e-9;
    acc_short_s = 3e-9;
    acc_long_s = 30e-9;
    follower_gain = 0.8;
    follower_offset_v = -0.45;
    rn_slope = 0.0;
    gain2_short = 0.0;
    gain2_long = 0.0;
  endtask

  // one parameter by name
  function automatic bit set_parameter(input string name, input real value);
    integer cut, index;
    string stem, suffix;

    if (name == "tref_s") tref_s = value;
    else if (name == "line_delay_min_s") line_delay_min_s = value;
    else if (name == "loop_gain") loop_gain = value;
    else if (name == "line_error_s") line_error_s = value;
    else if (name == "t0_s") t0_s = value;
    else if (name == "fired_delay_s") fired_delay_s = value;
    else if (name == "open_offset_s") open_offset_s = value;
    else if (name == "close_offset_dim_s") close_offset_dim_s = value;
    else if (name == "close_offset_bright_s") close_offset_bright_s = value;
    else if (name == "in_dim_v") in_dim_v = value;
    else if (name == "in_bright_v") in_bright_v = value;
    else if (name == "in_open_v") in_open_v = value;
    else if (name == "c_window_f") c_window_f = value;
    else if (name == "acc_rise_delay_s") acc_rise_delay_s = value;
    else if (name == "acc_fall_delay_s") acc_fall_delay_s = value;
    else if (name == "acc_gate_delay_s") acc_gate_delay_s = value;
    else if (name == "acc_short_s") acc_short_s = value;
    else if (name == "acc_long_s") acc_long_s = value;
    else if (name == "follower_gain") follower_gain = value;
    else if (name == "follower_offset_v") follower_offset_v = value;
    else if (name == "rn_slope") rn_slope = value;
    else if (name == "gain2_short") gain2_short = value;
    else if (name == "gain2_long") gain2_long = value;
    else begin
      cut = -1;
      for (index = 0; index < name.len(); index++)
        if (name[index] == "_")
          cut = index;
      if (cut < 1)
        return 0;
      stem = name.substr(0, cut - 1);
      suffix = name.substr(cut + 1, name.len() - 1);
      if (!is_index(suffix))
        return 0;
      index = suffix.atoi();

      if (stem == "tap_inl") begin
        if (index < 1 || index > TAPS)
          return 0;
        tap_inl[index] = value;
        return 1;
      end
      if (index >= PIXELS)
        return 0;
      if (stem == "start_delay") start_delay[index] = value;
      else if (stem == "stop_delay") stop_delay[index] = value;
      else if (stem == "dark_short_v") dark_short_v[index] = value;
      else if (stem == "dark_long_v") dark_long_v[index] = value;
      else if (stem == "gain_short") gain_short[index] = value;
      else if (stem == "gain_long") gain_long[index] = value;
      else if (stem == "feedthrough_v") feedthrough_v[index] = value;
      else if (stem == "rn_reset_v") rn_reset_v[index] = value;
      else
        return 0;
    end
    return 1;
  endfunction

  // parameter file
  task automatic read_parameters(input string path);
    integer file, count, number, i, first;
    string line, name, value;
    byte c;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "streak_row_model: cannot open parameter file %s", path);

    number = 0;
    while ($fgets(line, file) != 0) begin
      number++;
      count = 0;
      first = -1;
      for (i = 0; i <= line.len(); i++) begin
        c = i < line.len() ? line[i] : "#";
        if (c == " " || c == 8'd9 || c == 8'd10 || c == 8'd13 || c == "#") begin
          if (first >= 0) begin
            count++;
            if (count == 1)
              name = line.substr(first, i - 1);
            else if (count == 2)
              value = line.substr(first, i - 1);
            first = -1;
          end
          if (c == "#")
            break;
        end else if (first < 0)
          first = i;
      end

      if (count == 0)
        continue;
      if (count != 2)
        $fatal(1, "streak_row_model: %s line %0d: expected a name and a value", path, number);
      if (!is_number(value))
        $fatal(1, "streak_row_model: %s line %0d: %s is not a number", path, number, value);
      if (!set_parameter(name, value.atoreal()))
        $fatal(1, "streak_row_model: %s line %0d: unknown parameter %s", path, number, name);
    end
    $fclose(file);
  endtask

  // values that the equations cannot use
  task automatic check_parameters();
    if (!(c_window_f > 0.0))
      $fatal(1, "streak_row_model: c_window_f must be positive");
    if (!(acc_short_s > 0.0 && acc_long_s > 0.0 && acc_long_s != acc_short_s))
      $fatal(1, "streak_row_model: acc_short_s and acc_long_s must be positive and differ");
    if (in_bright_v == in_dim_v)
      $fatal(1, "streak_row_model: in_dim_v and in_bright_v must differ");
    if (!(line_delay_min_s > 0.0 && loop_gain > 0.0 && loop_gain < 2.0))
      $fatal(1, "streak_row_model: line_delay_min_s must be positive and loop_gain between 0 and 2");
    if (fired_delay_s < 0.0 || acc_rise_delay_s < 0.0 || acc_fall_delay_s < 0.0 || acc_gate_delay_s < 0.0)
      $fatal(1, "streak_row_model: the fired and acc delays must not be negative");
    if (!(light_fwhm_s > 0.0))
      $fatal(1, "streak_row_model: light_fwhm_s must be positive");
  endtask

  task automatic update_columns();
    integer p;
    for (p = 0; p < PIXELS; p++)
      col[p] = sel === 1'b1 ? follower_gain * vrn[p] + follower_offset_v : 0.0;
  endtask

  task automatic reset_readout();
    integer p;
    for (p = 0; p < PIXELS; p++) begin
      vrn[p] = rn_reset_v[p];
      signal_v[p] = 0.0;
    end
    update_columns();
  endtask

  // set-up
  initial begin : setup
    string path;
    set_nominal();
    light_peak_a = real_plusarg("light_peak_a", 6.70e-6);
    light_fwhm_s = real_plusarg("light_fwhm_s", 2e-9);
    light_delay_s = real_plusarg("light_delay_s", 3e-9);
    if ($value$plusargs("params=%s", path))
      read_parameters(path);
    check_parameters();

    fired = 1'b0;
    launch_q = 1'b0;
    locked = 0;
    lock_cycles = -1;
    enable_edges = 0;
    last_edge_s = -1.0;
    reference_period_s = 0.0;
    loop_delay_s = line_delay_min_s;
    line_delay_s = line_delay_min_s;
    launches = 0;
    transfers = 0;
    pending = 0;
    acc_rise_s = -NEVER_S;
    copy_return_s = NEVER_S;
    acc_width_s = 0.0;
    reset_readout();
  end

  // master line, once a reference period
  always @(posedge ref_clk) begin
    if (last_edge_s >= 0.0)
      reference_period_s = now_s() - last_edge_s;
    last_edge_s = now_s();
    if (dll_en === 1'b1 && reference_period_s > 0.0) begin
      enable_edges++;
      loop_delay_s = loop_delay_s + loop_gain * (reference_period_s - loop_delay_s);
      locked = magnitude(loop_delay_s - reference_period_s) <= LOCK_BAND_S;
      if (locked && lock_cycles < 0)
        lock_cycles = enable_edges;
      line_delay_s = locked ? reference_period_s + line_error_s : loop_delay_s;
    end
  end

  always @(negedge dll_en) begin
    enable_edges = 0;
    locked = 0;
    lock_cycles = -1;
    loop_delay_s = line_delay_min_s;
    line_delay_s = line_delay_min_s;
  end

  // launch flop, cleared while arm is low and held once set
  always @(posedge trig or negedge arm)
    if (arm !== 1'b1)
      launch_q <= 1'b0;
    else
      launch_q <= window === 1'b1 || launch_q === 1'b1;

  // aperture and photocharge of one pixel
  // the close offset follows IN at the Stop edge, which follows the charge, so the pair is iterated
  task automatic settle_aperture(input integer p);
    real slope_s_per_v, level_v, previous_c;
    integer i;
    bit settled;

    start_edge_s[p] = tap_time_s[p + 1] + start_delay[p];
    stop_edge_s[p] = tap_time_s[p + 1 + window_taps] + stop_delay[p];
    open_s[p] = start_edge_s[p] + open_offset_s;
    slope_s_per_v = (close_offset_bright_s - close_offset_dim_s) / (in_bright_v - in_dim_v);

    level_v = in_open_v;
    charge[p] = 0.0;
    settled = 0;
    for (i = 0; i < APERTURE_ITERATIONS && !settled; i++) begin
      close_s[p] = stop_edge_s[p] + close_offset_dim_s + (level_v - in_dim_v) * slope_s_per_v;
      previous_c = charge[p];
      charge[p] = photocharge(open_s[p], close_s[p]);
      level_v = in_open_v - charge[p] / c_window_f;
      settled = i > 0 && magnitude(charge[p] - previous_c) <= APERTURE_TOLERANCE * magnitude(charge[p]);
    end
    if (!settled)
      $fatal(1, "streak_row_model: the aperture of pixel %0d does not settle (%g C)", p, charge[p]);
    close_s[p] = stop_edge_s[p] + close_offset_dim_s + (level_v - in_dim_v) * slope_s_per_v;
    in_stop_v[p] = level_v;
  endtask

  // launch
  always @(posedge launch_q) begin : launch
    integer k, p;
    real step_s;

    launches++;
    trigger_time_s = now_s();
    lit = light === 1'b1;
    window_taps = 1 + (win0 === 1'b1 ? 1 : 0) + (win1 === 1'b1 ? 2 : 0);
    step_s = line_delay_s / 16.0;
    for (k = 1; k <= TAPS; k++)
      tap_time_s[k] = trigger_time_s + t0_s + (k + tap_inl[k]) * step_s;
    for (p = 0; p < PIXELS; p++)
      settle_aperture(p);

    // the row driver copies the last Stop from tap 20 through one Stop leg at every window length
    copy_fall_s = tap_time_s[TAPS] + stop_delay[PIXELS - 1];
    copy_return_s = NEVER_S;
    pending = 1;
    fired <= #(delay_to_ns(tap_time_s[TAPS] + fired_delay_s)) 1'b1;
  end

  // line cleared
  // the return edge has no fitted delay of its own, so the fired and gate delays of the fall are used
  always @(negedge launch_q) begin : clear
    real return_s;
    return_s = now_s() + t0_s + (TAPS + tap_inl[TAPS]) * line_delay_s / 16.0;
    copy_return_s = return_s;
    fired <= #(delay_to_ns(return_s + fired_delay_s)) 1'b0;
  end

  // acc gate
  always @(posedge acc)
    acc_rise_s = now_s();

  always @(negedge acc) begin : gate
    real x, dark, gain, photo;
    integer p;

    acc_fall_s = now_s();
    #(acc_fall_delay_s * 1e9);
    acc_open_s = acc_rise_s + acc_rise_delay_s;
    if (copy_fall_s + acc_gate_delay_s > acc_open_s)
      acc_open_s = copy_fall_s + acc_gate_delay_s;
    acc_close_s = acc_fall_s + acc_fall_delay_s;
    if (copy_return_s + acc_gate_delay_s < acc_close_s)
      acc_close_s = copy_return_s + acc_gate_delay_s;

    // a shot without a launch opens no gate and moves nothing
    if (pending && acc_close_s > acc_open_s) begin
      pending = 0;
      transfers++;
      acc_width_s = acc_close_s - acc_open_s;
      x = $ln(acc_width_s / acc_short_s) / $ln(acc_long_s / acc_short_s);
      if (rn_rst !== 1'b1) begin
        for (p = 0; p < PIXELS; p++) begin
          dark = dark_short_v[p] + x * (dark_long_v[p] - dark_short_v[p]) + rn_slope * (vrn[p] - rn_reset_v[p]);
          gain = gain_short[p] + x * (gain_long[p] - gain_short[p]) + (gain2_short + x * (gain2_long - gain2_short)) * charge[p];
          photo = gain * charge[p];
          vrn[p] = vrn[p] - (dark + photo + feedthrough_v[p]);
          signal_v[p] = signal_v[p] + photo;
        end
        update_columns();
      end
    end
  end

  // readout node reset and column
  always @(posedge rn_rst)
    reset_readout();

  always @(sel)
    update_columns();

endmodule
