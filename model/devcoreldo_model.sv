// -----------------------------------------------------------------------------
// devcoreldo_model.sv  real-number model of the regulator
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module devcoreldo_model #(
  parameter real STEP_NS = 0.1
) (
  input  real        vin,
  input  real        iload,
  input  real        trim_ref,
  input  logic       en,
  input  logic [4:0] code,
  input  logic       strobe,
  output real        vout,
  output real        y,
  output real        iin,
  output logic       cmp
);

  localparam real BOLTZMANN_Q  = 8.617333e-5;
  localparam int  PASS_POINTS  = 64;
  localparam int  DROOP_POINTS = 32;

  // ---------------------------------------------------------------------------
  // Block figures
  // ---------------------------------------------------------------------------

  // The defaults are the plan's estimates. A bench replaces them with block
  // runs through load_blocks before time 0.
  real temp_c                  = 27.0;
  real vr                      = 1.1;
  real amp_offset              = 0.0;
  real cmp_offset              = 0.0;
  real ratio [32];

  real c_out                   = 100e-12;
  real r_divider               = 240e3;
  real iq                      = 60e-6;

  real pass_vsg [PASS_POINTS];
  real pass_i   [PASS_POINTS];
  int  pass_points             = 0;
  real pass_lambda             = 0.8;
  real pass_vsd                = 0.3;

  real c_y                     = 8e-12;
  real c_follow                = 5e-12;
  real c_c                     = 20e-12;
  real slew_fall               = 50e6;
  real slew_rise               = 50e6;

  real tail_fixed              = 0.1e-6;
  real tail_per_load           = 1.0 / 5760.0;
  real tail_boost              = 20e-6;
  real n_pair                  = 1.3;

  real ff_gain                 = 1.0;

  real k_ct                    = 1e-12;
  real f_detector              = 3e6;
  real k_ct_heavy              = 1e-12;
  real f_detector_heavy        = 3e6;
  real load_light              = 0.1e-3;
  real load_heavy              = 10e-3;
  real f_mirror                = 1e9;
  real f_feedback              = 1e9;

  real droop_v  [DROOP_POINTS];
  real pull_i   [DROOP_POINTS];
  real push_i   [DROOP_POINTS];
  int  droop_points            = 0;
  real tau_average             = 4e-6;
  real tau_pull                = 2e-9;

  // ---------------------------------------------------------------------------
  // Default curves
  // ---------------------------------------------------------------------------

  function automatic real ekv(real vsg);
    real u;
    u = (vsg - 0.6) / (2.0 * 1.3 * 0.02585);
    ekv = 0.28e-3 * (u > 30.0 ? u * u : $ln(1.0 + $exp(u)) ** 2);
  endfunction

  initial begin
    for (int n = 0; n < 32; n++)
      ratio[n] = vr / (1.2 + (n - 16) * 5.5e-3);

    pass_points = 41;
    for (int n = 0; n < pass_points; n++) begin
      pass_vsg[n] = 0.2 + 0.025 * n;
      pass_i[n]   = ekv(pass_vsg[n]);
    end

    droop_points = 21;
    for (int n = 0; n < droop_points; n++) begin
      droop_v[n] = 0.01 * n;
      pull_i[n]  = 40.0 * max0(4e-6 * $exp(droop_v[n] / 0.0337) - 8e-6);
      push_i[n]  = 16.0 * max0(0.5e-6 * $exp(droop_v[n] / 0.0337) - 2e-6);
      if (pull_i[n] > 2e-3)  pull_i[n] = 2e-3;
      if (push_i[n] > 1e-4)  push_i[n] = 1e-4;
    end
  end

  // ---------------------------------------------------------------------------
  // Block figures from a file of "name value" lines
  // ---------------------------------------------------------------------------

  task automatic load_blocks(input string path);
    int        fd;
    int        count;
    int        index;
    string     name;
    real       value;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model: cannot open %s", path);
    while (!$feof(fd)) begin
      count = $fscanf(fd, "%s %f\n", name, value);
      if (count != 2) begin
        if ($feof(fd)) break;
        $fatal(1, "model: unreadable line in %s", path);
      end
      if (!set_figure(name, value)) $fatal(1, "model: unknown figure %s in %s", name, path);
    end
    $fclose(fd);
  endtask

  function automatic bit set_figure(string name, real value);
    int index;
    set_figure = 1;
    if ($sscanf(name, "ratio_%d", index) == 1 && index >= 0 && index < 32) ratio[index] = value;
    else if ($sscanf(name, "pass_vsg_%d", index) == 1 && index < PASS_POINTS) begin
      pass_vsg[index] = value;
      if (index + 1 > pass_points) pass_points = index + 1;
    end
    else if ($sscanf(name, "pass_i_%d", index) == 1 && index < PASS_POINTS) pass_i[index] = value;
    else if ($sscanf(name, "droop_v_%d", index) == 1 && index < DROOP_POINTS) begin
      droop_v[index] = value;
      if (index + 1 > droop_points) droop_points = index + 1;
    end
    else if ($sscanf(name, "pull_i_%d", index) == 1 && index < DROOP_POINTS) pull_i[index] = value;
    else if ($sscanf(name, "push_i_%d", index) == 1 && index < DROOP_POINTS) push_i[index] = value;
    else if (name == "temp_c"             ) temp_c = value;
    else if (name == "vr_v"               ) vr = value;
    else if (name == "amp_offset_v"       ) amp_offset = value;
    else if (name == "cmp_offset_v"       ) cmp_offset = value;
    else if (name == "c_out_f"            ) c_out = value;
    else if (name == "r_divider_ohm"      ) r_divider = value;
    else if (name == "iq_a"               ) iq = value;
    else if (name == "pass_vsd_v"         ) pass_vsd = value;
    else if (name == "pass_lambda"        ) pass_lambda = value;
    else if (name == "c_y_f"              ) c_y = value;
    else if (name == "c_follow_f"         ) c_follow = value;
    else if (name == "c_c_f"              ) c_c = value;
    else if (name == "slew_fall_vps"      ) slew_fall = value;
    else if (name == "slew_rise_vps"      ) slew_rise = value;
    else if (name == "tail_fixed_a"       ) tail_fixed = value;
    else if (name == "tail_per_load"      ) tail_per_load = value;
    else if (name == "tail_boost_a"       ) tail_boost = value;
    else if (name == "n_pair"             ) n_pair = value;
    else if (name == "ff_gain"            ) ff_gain = value;
    else if (name == "k_ct_f"             ) k_ct = value;
    else if (name == "f_detector_hz"      ) f_detector = value;
    else if (name == "k_ct_heavy_f"       ) k_ct_heavy = value;
    else if (name == "f_detector_heavy_hz") f_detector_heavy = value;
    else if (name == "load_light_a"       ) load_light = value;
    else if (name == "load_heavy_a"       ) load_heavy = value;
    else if (name == "f_mirror_hz"        ) f_mirror = value;
    else if (name == "f_feedback_hz"      ) f_feedback = value;
    else if (name == "tau_pull_s"         ) tau_pull = value;
    else if (name == "tau_average_s"      ) tau_average = value;
    else set_figure = 0;
  endfunction

  // ---------------------------------------------------------------------------
  // Curves
  // ---------------------------------------------------------------------------

  function automatic real max0(real value);
    max0 = value > 0.0 ? value : 0.0;
  endfunction

  function automatic real clip(real value, real low, real high);
    clip = value < low ? low : (value > high ? high : value);
  endfunction

  // Pass current against VSG and VSD. The table holds the current at the VSD
  // of its sweep, log-linear between its points, and lambda is the slope that
  // a second sweep measured there. Away from that VSD the current scales with
  // (1 + lambda VSD) tanh(VSD / 4 UT), so it collapses below a few UT and
  // reverses when VOUT is above VIN.
  function automatic real pass_current(real vsg, real vsd);
    int n;
    real share;
    real swept;
    real knee;
    if (vsg <= pass_vsg[0]) begin
      swept = pass_i[0] * $exp((vsg - pass_vsg[0]) / (n_pair * thermal_voltage()));
    end else begin
      for (n = 1; n < pass_points - 1 && vsg > pass_vsg[n]; n++);
      share = (vsg - pass_vsg[n - 1]) / (pass_vsg[n] - pass_vsg[n - 1]);
      swept = $exp($ln(pass_i[n - 1]) + share * ($ln(pass_i[n]) - $ln(pass_i[n - 1])));
    end
    knee = 4.0 * thermal_voltage();
    return swept * drain_factor(vsd, knee) / drain_factor(pass_vsd, knee);
  endfunction

  function automatic real drain_factor(real vsd, real knee);
    drain_factor = (1.0 + pass_lambda * max0(vsd)) * $tanh(vsd / knee);
  endfunction

  // droop path currents against droop, linear between the table's points
  function automatic real droop_current(real droop, bit pull);
    int n;
    real share;
    real low;
    real high;
    if (droop <= droop_v[0]) return pull ? pull_i[0] : push_i[0];
    for (n = 1; n < droop_points - 1 && droop > droop_v[n]; n++);
    share = clip((droop - droop_v[n - 1]) / (droop_v[n] - droop_v[n - 1]), 0.0, 1.0);
    low   = pull ? pull_i[n - 1] : push_i[n - 1];
    high  = pull ? pull_i[n]     : push_i[n];
    return low + share * (high - low);
  endfunction

  // a figure between its light-load and heavy-load values, linear in log(load)
  function automatic real by_load(real light, real heavy, real load);
    by_load = light + (heavy - light)
            * clip(($ln(max0(load) + 1e-12) - $ln(load_light)) / ($ln(load_heavy) - $ln(load_light)), 0.0, 1.0);
  endfunction

  // share of the way that a first-order lag at this pole moves in one step
  function automatic real lag(real pole, real step);
    lag = clip(2.0 * 3.14159265 * pole * step, 0.0, 1.0);
  endfunction

  function automatic real thermal_voltage();
    thermal_voltage = BOLTZMANN_Q * (temp_c + 273.15);
  endfunction

  // ---------------------------------------------------------------------------
  // Loop
  // ---------------------------------------------------------------------------

  real dt;
  real i_pass;
  real i_tail;
  real feedback;
  real error;
  real i_slow;
  real i_fast;
  real i_fast_target;
  real vout_average;
  real droop;
  real i_pull;
  real i_push;
  real dvout;
  real dy;
  real vout_last;
  real vin_last;

  initial begin
    vout         = 0.0;
    y            = 0.0;
    i_fast       = 0.0;
    i_slow       = 0.0;
    feedback     = 0.0;
    i_pull       = 0.0;
    i_push       = 0.0;
    vout_average = 0.0;
    vout_last    = 0.0;
    vin_last     = 0.0;
    cmp          = 1'b0;
    iin          = 0.0;
  end

  always #(STEP_NS) begin
    dt = STEP_NS * 1e-9;

    // pass device and rail
    i_pass = en ? pass_current(vin - y, vin - vout) : 0.0;
    dvout  = (i_pass - iload * vout / (vout + 0.05) - vout / r_divider) * dt / c_out;

    // stage 1: its tail is proportional to the load and grows smoothly with
    // the error towards the assist's boost; FB line and mirror are lags
    feedback = feedback + (ratio[code] * vout - feedback) * lag(f_feedback, dt);
    error    = feedback - (vr + amp_offset);
    i_tail   = tail_fixed + tail_per_load * i_pass + tail_boost * (1.0 - 1.0 / $cosh(error / 0.1));
    i_slow   = i_slow + (i_tail * $tanh(error / (2.0 * n_pair * thermal_voltage())) - i_slow) * lag(f_mirror, dt);

    // fast path through C_T and the detector's pole, both tracking the load
    i_fast_target = by_load(k_ct, k_ct_heavy, i_pass) * (vout - vout_last) / dt;
    i_fast        = i_fast + (i_fast_target - i_fast) * lag(by_load(f_detector, f_detector_heavy, i_pass), dt);

    // droop path against the average of VS
    vout_average = vout_average + (vout - vout_average) * clip(dt / tau_average, 0.0, 1.0);
    droop        = vout_average - vout;
    i_pull       = i_pull + (droop_current(droop, 1'b1) - i_pull) * clip(dt / tau_pull, 0.0, 1.0);
    i_push       = i_push + (droop_current(droop, 1'b0) - i_push) * clip(dt / tau_pull, 0.0, 1.0);

    // gate drive: stage 2 moves Y as X asks through C_C, within its own slew;
    // the droop path and C_follow act on Y directly
    dy = clip((i_slow + i_fast - i_push) / c_c * dt, -slew_fall * dt, slew_rise * dt)
       + (c_follow * dvout - i_pull * dt) / (c_y + c_follow)
       + ff_gain * (vin - vin_last);

    vout_last = vout;
    vin_last  = vin;
    vout      = max0(vout + dvout);
    y         = en ? clip(y + dy, 0.0, vin) : vin;
    iin       = i_pass + (en ? iq : 0.0);
  end

  // ---------------------------------------------------------------------------
  // Trim comparator
  // ---------------------------------------------------------------------------

  // The decision is taken at the strobe's rise and held until the next one
  always @(posedge strobe)
    cmp <= (vout - trim_ref) > cmp_offset;

endmodule
