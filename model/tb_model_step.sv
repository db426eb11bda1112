// -----------------------------------------------------------------------------
// tb_model_step.sv  load step and release on the regulator model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_model_step;

  // The model has none of the circuit's start-up aids and settles slowly at
  // light load, so its step comes 150 us after EN, not 50 us as on transistors
  localparam real I_LOW   = 0.1e-3;
  localparam real I_HIGH  = 10e-3;
  localparam real T_RISE  = 150e3;
  localparam real T_HOLD  = 12e3;
  localparam real T_EDGE  = 100.0;
  localparam real T_STEP  = 0.1;

  logic       en     = 1'b0;
  logic       strobe = 1'b0;
  logic       cmp;
  real        vin      = 1.5;
  real        iload    = I_LOW;
  real        trim_ref = 1.2;
  real        vout;
  real        y;
  real        iin;
  string      blocks;
  string      waves;
  int         wave_file = 0;
  int         wave_count = 0;

  devcoreldo_model #(.STEP_NS(T_STEP)) model (
    .vin, .iload, .trim_ref, .en, .code(5'd16), .strobe, .vout, .y, .iin, .cmp
  );

  // ---------------------------------------------------------------------------
  // Load sequence and measures
  // ---------------------------------------------------------------------------

  real vout_light;
  real vout_heavy;
  real vout_low  = 10.0;
  real vout_high = 0.0;

  // load ramp, light to heavy and back
  always #(T_STEP) begin
    if ($realtime < T_RISE)                   iload = I_LOW;
    else if ($realtime < T_RISE + T_EDGE)     iload = I_LOW + (I_HIGH - I_LOW) * ($realtime - T_RISE) / T_EDGE;
    else if ($realtime < T_RISE + T_HOLD)     iload = I_HIGH;
    else if ($realtime < T_RISE + T_HOLD + T_EDGE)
                                              iload = I_HIGH - (I_HIGH - I_LOW) * ($realtime - T_RISE - T_HOLD) / T_EDGE;
    else                                      iload = I_LOW;
  end

  // extremes after each edge
  always #(T_STEP) begin
    if ($realtime > T_RISE && $realtime <= T_RISE + T_HOLD && vout < vout_low)
      vout_low = vout;
    if ($realtime > T_RISE + T_HOLD && $realtime <= T_RISE + 2 * T_HOLD && vout > vout_high)
      vout_high = vout;
    if (wave_file != 0 && $realtime > T_RISE - 1e3 && ++wave_count % 20 == 0)
      $fwrite(wave_file, "%.9e %.6f %.6f\n", $realtime * 1e-9, vout, y);
  end

  // mean of VOUT over a window
  task automatic average(input real stop, output real mean);
    real sum;
    int  count;
    sum   = 0.0;
    count = 0;
    while ($realtime < stop) begin
      #(T_STEP);
      sum   = sum + vout;
      count = count + 1;
    end
    mean = sum / count;
  endtask


  initial begin
    if (!$value$plusargs("blocks=%s", blocks)) $fatal(1, "no +blocks=FILE");
    model.load_blocks(blocks);
    void'($value$plusargs("vin=%f", vin));
    if ($value$plusargs("waves=%s", waves)) wave_file = $fopen(waves, "w");

    #2000 en = 1'b1;

    #(T_RISE - 3000);
    average(T_RISE, vout_light);
    #(T_HOLD - 1000 - T_EDGE);
    average(T_RISE + T_HOLD, vout_heavy);
    #(T_HOLD);
    if (wave_file != 0) $fclose(wave_file);

    $display("model_vout_light_v = %.6f", vout_light);
    $display("model_undershoot_mv = %.4f", (vout_light - vout_low) * 1e3);
    $display("model_overshoot_mv = %.4f", (vout_high - vout_heavy) * 1e3);
    $finish;
  end

endmodule
