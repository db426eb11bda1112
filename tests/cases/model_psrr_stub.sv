// -----------------------------------------------------------------------------
// model_psrr_stub.sv  linear stand-in for the model in the PSRR testbench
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

  // VOUT follows VIN by a gain taken from +stub_gain, so the testbench's
  // lock-in has a known answer
  real gain = 0.1;

  initial begin
    void'($value$plusargs("stub_gain=%f", gain));
    vout = 1.2;
    y    = 0.0;
    iin  = 0.0;
    cmp  = 1'b0;
  end

  always #(STEP_NS) vout = 1.2 + gain * (vin - 1.5);

  task automatic load_blocks(input string path);
    $fatal(1, "the stub takes no blocks");
  endtask

endmodule
