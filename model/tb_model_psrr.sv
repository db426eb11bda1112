// -----------------------------------------------------------------------------
// tb_model_psrr.sv  supply ripple into VOUT on the regulator model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_model_psrr #(
  parameter real STEP_NS = 1.0
);

  localparam real PI = 3.14159265358979;

  logic       en     = 1'b0;
  logic       strobe = 1'b0;
  logic       cmp;
  real        vin      = 1.5;
  real        iload    = 1e-3;
  real        trim_ref = 1.2;
  real        vout;
  real        y;
  real        iin;

  real        vin_dc    = 1.5;
  real        amplitude = 10e-3;
  real        frequency = 100e3;
  real        t_enable  = 2e3;
  real        t_settle  = 40e3;
  string      blocks;

  devcoreldo_model #(.STEP_NS(STEP_NS)) model (
    .vin, .iload, .trim_ref, .en, .code(5'd16), .strobe, .vout, .y, .iin, .cmp
  );

  // ---------------------------------------------------------------------------
  // Ripple and lock-in
  // ---------------------------------------------------------------------------

  real t_ripple;
  real t_lock;
  real t_stop;
  real phase;
  real sum_in_phase   = 0.0;
  real sum_quadrature = 0.0;
  real sum_vout       = 0.0;
  real vout_reference = 0.0;
  int  samples        = 0;

  // The ripple starts at zero phase, so VIN has no step at its onset. The
  // lock-in sums over whole periods, and VOUT is taken from its level at the
  // first sample, so that a period that is not a whole number of steps leaks
  // no DC into the result.
  always #(STEP_NS) begin
    if ($realtime >= t_ripple) begin
      phase = 2.0 * PI * frequency * ($realtime - t_ripple) * 1e-9;
      vin   = vin_dc + amplitude * $sin(phase);
    end
    if ($realtime >= t_lock && $realtime < t_stop) begin
      if (samples == 0) vout_reference = vout;
      sum_in_phase   = sum_in_phase + (vout - vout_reference) * $sin(phase);
      sum_quadrature = sum_quadrature + (vout - vout_reference) * $cos(phase);
      sum_vout       = sum_vout + vout;
      samples        = samples + 1;
    end
  end

  function automatic real whole_periods(real span_ns, int least);
    real period_ns;
    int  count;
    period_ns = 1e9 / frequency;
    count     = $rtoi(span_ns / period_ns + 0.999999);
    if (count < least) count = least;
    whole_periods = count * period_ns;
  endfunction

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  real magnitude;
  real gain;

  initial begin
    if ($value$plusargs("blocks=%s", blocks))
      model.load_blocks(blocks);
    else if (!$test$plusargs("defaults"))
      $fatal(1, "no +blocks=FILE and no +defaults");
    void'($value$plusargs("vin=%f", vin_dc));
    void'($value$plusargs("iload=%f", iload));
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("frequency=%f", frequency));
    if (frequency <= 0.0 || amplitude <= 0.0) $fatal(1, "frequency and amplitude must be positive");
    if (1e9 / frequency < 20.0 * STEP_NS) $fatal(1, "fewer than 20 steps in a period at STEP_NS %g", STEP_NS);
    vin = vin_dc;

    t_ripple = t_enable + t_settle;
    t_lock   = t_ripple + whole_periods(20e3, 3);
    t_stop   = t_lock + whole_periods(10e3, 4);

    #(t_enable) en = 1'b1;
    #(t_stop - t_enable + 2.0 * STEP_NS);

    if (samples < 20) $fatal(1, "only %0d lock-in samples", samples);
    magnitude = 2.0 * $sqrt(sum_in_phase ** 2 + sum_quadrature ** 2) / samples;
    if (magnitude <= 0.0) $fatal(1, "no ripple on VOUT");
    gain = magnitude / amplitude;

    $display("frequency_hz = %.6g", frequency);
    $display("iload_a = %.6g", iload);
    $display("vout_dc_v = %.6f", sum_vout / samples);
    $display("vout_ripple_v = %.6g", magnitude);
    $display("phase_deg = %.3f", 180.0 / PI * $atan2(sum_quadrature, sum_in_phase));
    $display("psrr_db = %.4f", -20.0 * $log10(gain));
    $display("lock_periods = %0d", $rtoi((t_stop - t_lock) * frequency * 1e-9 + 0.5));
    $finish;
  end

endmodule
