// Real-number model of the Sarzo analog core and its electrode, for Icarus.
// sarzo_core_model takes the sequencer's controls and drives el as a Norton source (current,
// return-switch conductance and compliance), which electrode_model turns into el - vmid. Both
// advance on one time grid, the electrode on its points and the core half a step later, so
// neither reads a value that the other writes at the same instant. The parameters are the
// block figures of one corner, read from the file named by +sarzo_params=FILE.
`timescale 1ns / 1ps

// Parallel R-C load of a given |Z| and voltage lag at the sine frequency (R 0 for none)
package sarzo_load_pkg;
  localparam real OMEGA = 2.0 * 3.14159265358979 * 1e6 / 1024.0;

  function automatic real load_r(input real zmag, input real lag);
    return (lag >= 3.14159265358979 / 2.0) ? 0.0 : zmag / $cos(lag);
  endfunction

  function automatic real load_c(input real zmag, input real lag);
    return (lag >= 3.14159265358979 / 2.0) ? 1.0 / (OMEGA * zmag) : $sin(lag) / (OMEGA * zmag);
  endfunction
endpackage

module sarzo_core_model #(
  parameter real STEP_NS = 250.0
) (
  input  real        vdd,
  input  real        iin,
  input  real        vref,
  input  real        vel,
  input  logic       gclk,
  input  logic       en,
  input  logic [7:0] therm,
  input  logic       sign,
  input  logic       el_rst,
  input  logic       pk_rst,
  input  logic       pk_trk,
  input  logic       sel_ref,
  input  logic       osc_en,
  output real        iel,
  output real        gel,
  output real        el_limit,
  output real        hold,
  output logic       comp,
  output logic       fosc
);

  // Parameters, typical corner until a file replaces them
  // Levels are the current into el at each thermometer count, vout = 0 and iin = 1 uA.
  real src_level [1:8] = '{0.985e-6, 2.903e-6, 4.716e-6, 6.347e-6, 7.733e-6, 8.823e-6, 9.573e-6, 9.958e-6};
  real snk_level [1:8] = '{0.982e-6, 2.899e-6, 4.713e-6, 6.344e-6, 7.731e-6, 8.822e-6, 9.572e-6, 9.955e-6};
  real src_slope        = -0.01;    // relative change of the level per volt of el - vmid
  real snk_slope        = 0.01;
  real handover_down_us = 0.22;     // sign edge to half of the new step-0 level
  real handover_up_us   = 0.20;
  real el_headroom      = 0.15;     // el stops this far from either rail
  real return_ohm       = 2.0e3;
  real guard_trip_us    = 12.0;
  real iin_min          = 0.2e-6;   // below this the bias tap starves every block

  real peak_filter_us   = 3.2;
  real peak_offset_mv   = 0.15;     // tracking error at 0 V
  real peak_gain        = 0.001;    // and its part that scales with the peak
  real peak_droop_mv    = 0.08;     // loss over 1024 us at 0 V
  real peak_droop_gain  = 0.0006;   // and its part that scales with the hold voltage
  real peak_inject_mv   = 0.0;      // step as tracking ends
  real peak_slew        = 10.4e3;   // V/s
  real peak_track_us    = 0.0;      // time constant of the charging path, 0 for instant

  real comp_trip_up_mv   = 0.04;
  real comp_trip_down_mv = -0.035;
  real comp_ramp_rise_us = 0.87;    // delay past the trip point at 0.43 mV/us
  real comp_ramp_fall_us = 0.81;
  real comp_step_rise_us = 0.57;    // delay at a step of 5.9 mV
  real comp_step_fall_us = 0.42;

  real osc_gain_hz      = 0.98e6;   // f = k x / (1 + 2 td k x), x = V + voff
  real osc_offset_mv    = 0.0;
  real osc_td_ns        = 2.0;
  real osc_ref_offset_mv = 0.0;     // vref path against the hold path
  real v2i_max          = 0.6;      // converter input at which its output device runs out

  localparam real RAMP_REF = 0.43e-3 / 1e-6;  // V/s, the comparator bench's ramp

  // Parameter file
  task automatic set_parameter(input string name, input real value, output bit known);
    known = 1;
    if      (name == "src_level_1") src_level[1] = value;
    else if (name == "src_level_2") src_level[2] = value;
    else if (name == "src_level_3") src_level[3] = value;
    else if (name == "src_level_4") src_level[4] = value;
    else if (name == "src_level_5") src_level[5] = value;
    else if (name == "src_level_6") src_level[6] = value;
    else if (name == "src_level_7") src_level[7] = value;
    else if (name == "src_level_8") src_level[8] = value;
    else if (name == "snk_level_1") snk_level[1] = value;
    else if (name == "snk_level_2") snk_level[2] = value;
    else if (name == "snk_level_3") snk_level[3] = value;
    else if (name == "snk_level_4") snk_level[4] = value;
    else if (name == "snk_level_5") snk_level[5] = value;
    else if (name == "snk_level_6") snk_level[6] = value;
    else if (name == "snk_level_7") snk_level[7] = value;
    else if (name == "snk_level_8") snk_level[8] = value;
    else if (name == "src_slope") src_slope = value;
    else if (name == "snk_slope") snk_slope = value;
    else if (name == "handover_down_us") handover_down_us = value;
    else if (name == "handover_up_us") handover_up_us = value;
    else if (name == "el_headroom") el_headroom = value;
    else if (name == "return_ohm") return_ohm = value;
    else if (name == "guard_trip_us") guard_trip_us = value;
    else if (name == "iin_min") iin_min = value;
    else if (name == "peak_filter_us") peak_filter_us = value;
    else if (name == "peak_offset_mv") peak_offset_mv = value;
    else if (name == "peak_gain") peak_gain = value;
    else if (name == "peak_droop_mv") peak_droop_mv = value;
    else if (name == "peak_droop_gain") peak_droop_gain = value;
    else if (name == "peak_inject_mv") peak_inject_mv = value;
    else if (name == "peak_slew") peak_slew = value;
    else if (name == "peak_track_us") peak_track_us = value;
    else if (name == "comp_trip_up_mv") comp_trip_up_mv = value;
    else if (name == "comp_trip_down_mv") comp_trip_down_mv = value;
    else if (name == "comp_ramp_rise_us") comp_ramp_rise_us = value;
    else if (name == "comp_ramp_fall_us") comp_ramp_fall_us = value;
    else if (name == "comp_step_rise_us") comp_step_rise_us = value;
    else if (name == "comp_step_fall_us") comp_step_fall_us = value;
    else if (name == "osc_gain_hz") osc_gain_hz = value;
    else if (name == "osc_offset_mv") osc_offset_mv = value;
    else if (name == "osc_td_ns") osc_td_ns = value;
    else if (name == "osc_ref_offset_mv") osc_ref_offset_mv = value;
    else if (name == "v2i_max") v2i_max = value;
    else known = 0;
  endtask

  task automatic read_parameters(input string path);
    int    handle, fields, count;
    string line, name;
    real   value;
    bit    known;

    handle = $fopen(path, "r");
    if (handle == 0)
      $fatal(1, "sarzo_core_model: cannot open %s", path);
    count = 0;
    while ($fgets(line, handle)) begin
      if (line.len() < 2 || line.substr(0, 0) == "#")
        continue;
      fields = $sscanf(line, "%s %f", name, value);
      if (fields != 2)
        $fatal(1, "sarzo_core_model: %s: cannot read '%s'", path, line);
      set_parameter(name, value, known);
      if (!known)
        $fatal(1, "sarzo_core_model: %s: unknown parameter %s", path, name);
      count++;
    end
    $fclose(handle);
    if (count == 0)
      $fatal(1, "sarzo_core_model: %s holds no parameter", path);
  endtask

  // Oscillator law of converter and oscillator together
  function automatic real osc_frequency(input real volts);
    real x;
    x = ((volts < v2i_max) ? volts : v2i_max) + osc_offset_mv * 1e-3;
    if (x <= 0.0)
      return 0.0;
    return osc_gain_hz * x / (1.0 + 2.0 * osc_td_ns * 1e-9 * osc_gain_hz * x);
  endfunction

  // Mean over [a, b] of a ramp that rises from 0 at 0 to 1 at length and stays there
  function automatic real ramp_mean(input real a, input real b, input real length);
    real ia, ib;
    if (length <= 0.0 || a >= length)
      return 1.0;
    ia = a * a / (2.0 * length);
    ib = (b <= length) ? b * b / (2.0 * length) : length / 2.0 + (b - length);
    return (ib - ia) / (b - a);
  endfunction

  // State
  string params_path;
  real   step_s, now_s;
  real   last_gclk_s;
  logic  mir_on, biased;
  logic  sign_seen;
  real   ramp_start_s, ramp_from, ramp_length_s, level_now;
  real   vel_last, vel_last_s, filtered;
  logic  comp_state, trk_seen;

  initial begin
    if ($value$plusargs("sarzo_params=%s", params_path))
      read_parameters(params_path);
  end

  always @(gclk or posedge en)
    last_gclk_s = $realtime * 1e-9;

  // Source, electrode return, peak detector and comparator
  initial begin
    step_s        = STEP_NS * 1e-9;
    iel           = 0.0;
    gel           = 0.0;
    el_limit      = 0.75;
    hold          = 0.0;
    comp          = 1'b0;
    comp_state    = 1'b0;
    sign_seen     = 1'b0;
    ramp_start_s  = -1.0;
    ramp_from     = 0.0;
    ramp_length_s = 0.0;
    level_now     = 0.0;
    vel_last      = 0.0;
    vel_last_s    = 0.0;
    filtered      = 0.0;
    trk_seen      = 1'b0;
    last_gclk_s   = -1.0;
    #(STEP_NS / 2.0);
    forever begin
      now_s = $realtime * 1e-9;
      update_core();
      #(STEP_NS);
    end
  end

  task automatic update_core();
    real  target, scale, sum, slope, vsample_s, crossing_s, rate, delay_us, droop, rise;
    real  length_us, mean;
    logic sourcing;

    biased   = en && iin >= iin_min;
    mir_on   = biased && (now_s - last_gclk_s) < guard_trip_us * 1e-6;
    el_limit = vdd / 2.0 - el_headroom;

    // stepped source, branch by branch, so that any therm pattern is served
    sourcing = sign;
    sum = 0.0;
    for (int k = 0; k < 8; k++)
      if (therm[k])
        sum += sourcing ? src_level[k + 1] - ((k == 0) ? 0.0 : src_level[k])
                        : snk_level[k + 1] - ((k == 0) ? 0.0 : snk_level[k]);
    scale  = iin / 1e-6;
    target = mir_on ? (sourcing ? sum * scale * (1.0 + src_slope * vel)
                                : -sum * scale * (1.0 + snk_slope * vel)) : 0.0;

    // handover at a sign edge: a linear ramp that passes half the new level after the
    // measured crossing time, averaged over the coming step
    if (sign !== sign_seen) begin
      sign_seen     = sign;
      ramp_start_s  = now_s - step_s / 2.0;
      ramp_from     = level_now;
      length_us     = (sign ? handover_up_us : handover_down_us) / 0.75;
      ramp_length_s = length_us * 1e-6;
    end
    if (!mir_on) begin
      level_now = 0.0;
      iel       = 0.0;
    end else if (ramp_start_s >= 0.0 && now_s - ramp_start_s < ramp_length_s + step_s) begin
      mean      = ramp_mean(now_s - ramp_start_s, now_s - ramp_start_s + step_s, ramp_length_s);
      iel       = ramp_from + (target - ramp_from) * mean;
      level_now = target;
    end else begin
      iel       = target;
      level_now = target;
    end

    gel = el_rst ? 1.0 / return_ohm : 0.0;

    // peak detector: filter, tracking with offset and slew limit, droop, injection
    vsample_s = now_s - step_s / 2.0;
    filtered += (vel - filtered) * (1.0 - $exp(-step_s / (peak_filter_us * 1e-6)));
    droop = (peak_droop_mv * 1e-3 + peak_droop_gain * hold) / 1024e-6 * step_s;
    if (!en || pk_rst) begin
      hold = 0.0;
    end else if (pk_trk) begin
      target = filtered + peak_offset_mv * 1e-3 + peak_gain * filtered;
      if (target > hold) begin
        rise = (peak_track_us > 0.0) ? (target - hold) * (1.0 - $exp(-step_s / (peak_track_us * 1e-6)))
                                     : target - hold;
        hold += (rise > peak_slew * step_s) ? peak_slew * step_s : rise;
      end else
        hold -= droop;
    end else begin
      if (trk_seen)
        hold += peak_inject_mv * 1e-3;
      hold -= droop;
    end
    trk_seen = en && !pk_rst && pk_trk;

    // comparator: trip points with hysteresis, crossing placed between samples, and a
    // delay that shortens with the slope down to its step value
    if (!biased) begin
      comp_state = 1'b0;
      comp <= 1'b0;
    end else if (!comp_state && vel > comp_trip_up_mv * 1e-3) begin
      comp_state = 1'b1;
      rate       = (vel - vel_last) / (vsample_s - vel_last_s);
      crossing_s = (rate > 0.0) ? vel_last_s + (comp_trip_up_mv * 1e-3 - vel_last) / rate : vsample_s;
      delay_us   = (rate > 0.0) ? comp_ramp_rise_us * $sqrt(RAMP_REF / rate) : comp_step_rise_us;
      if (delay_us < comp_step_rise_us)
        delay_us = comp_step_rise_us;
      schedule_comp(1'b1, crossing_s + delay_us * 1e-6 - now_s);
    end else if (comp_state && vel < comp_trip_down_mv * 1e-3) begin
      comp_state = 1'b0;
      rate       = (vel_last - vel) / (vsample_s - vel_last_s);
      crossing_s = (rate > 0.0) ? vel_last_s + (vel_last - comp_trip_down_mv * 1e-3) / rate : vsample_s;
      delay_us   = (rate > 0.0) ? comp_ramp_fall_us * $sqrt(RAMP_REF / rate) : comp_step_fall_us;
      if (delay_us < comp_step_fall_us)
        delay_us = comp_step_fall_us;
      schedule_comp(1'b0, crossing_s + delay_us * 1e-6 - now_s);
    end
    vel_last   = vel;
    vel_last_s = vsample_s;
  endtask

  task automatic schedule_comp(input logic value, input real wait_s);
    comp <= #((wait_s > 0.0) ? wait_s * 1e9 : 0.0) value;
  endtask

  // Converter and oscillator: the ramp's progress through its half period advances at the
  // rate of the present input, so an input that changes mid-ramp (sel_ref, or a held peak
  // too small to finish a ramp in its window) moves the next edge as in the circuit
  real osc_input, osc_rate, osc_progress, osc_wait_ns;

  always begin : oscillator
    fosc = 1'b0;
    osc_progress = 0.0;
    wait (osc_en === 1'b1 && biased === 1'b1);
    while (osc_en === 1'b1 && biased === 1'b1) begin
      osc_input = sel_ref ? vref + osc_ref_offset_mv * 1e-3 : hold;
      osc_rate  = 2.0 * osc_frequency(osc_input) * 1e-9;
      osc_wait_ns = (osc_rate > 0.0) ? (1.0 - osc_progress) / osc_rate : 2.0 * STEP_NS;
      if (osc_wait_ns <= STEP_NS) begin
        #(osc_wait_ns);
        osc_progress = 0.0;
        if (osc_en === 1'b1)
          fosc = ~fosc;
      end else begin
        #(STEP_NS);
        osc_progress += osc_rate * STEP_NS;
      end
    end
  end

endmodule


module electrode_model #(
  parameter real STEP_NS = 250.0,
  parameter real NODE_F  = 5e-12
) (
  input  real  iel,
  input  real  gel,
  input  real  el_limit,
  input  real  r_ohm,     // 0 or less: no resistor across the capacitor
  input  real  c_farad,
  input  real  rs_ohm,
  input  logic open,
  input  logic short,
  input  logic discharge,
  output real  vel
);

  real vx, step_s;

  initial begin
    vx     = 0.0;
    vel    = 0.0;
    step_s = STEP_NS * 1e-9;
    forever begin
      #(STEP_NS);
      advance();
    end
  end

  // R parallel with C behind rs, driven by the Norton source (iel, gel), one exact
  // exponential step with the source held
  task automatic advance();
    real g, rs, a, b, cap, vinf;

    if (discharge || short) begin
      vx  = 0.0;
      vel = 0.0;
      return;
    end
    g   = gel;
    rs  = open ? 0.0 : rs_ohm;
    cap = open ? NODE_F : c_farad;
    a   = g / (1.0 + g * rs) + ((open || r_ohm <= 0.0) ? 0.0 : 1.0 / r_ohm);
    b   = iel / (1.0 + g * rs);
    if (cap <= 0.0)
      vx = (a > 0.0) ? b / a : ((b > 0.0) ? el_limit : -el_limit);
    else if (a <= 0.0)
      vx += b * step_s / cap;
    else begin
      vinf = b / a;
      vx   = vinf + (vx - vinf) * $exp(-step_s * a / cap);
    end

    // the source runs out of headroom at el_limit either side of vmid
    if (vx > el_limit)
      vx = el_limit;
    if (vx < -el_limit)
      vx = -el_limit;
    vel = (vx + iel * rs) / (1.0 + g * rs);
    if (vel > el_limit)
      vel = el_limit;
    if (vel < -el_limit)
      vel = -el_limit;
  endtask

endmodule
