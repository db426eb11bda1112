// -----------------------------------------------------------------------------
// tb_model_trim.sv  trim search of ldo_trim on the regulator model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_model_trim;

  localparam real TARGET = 1.2;

  logic       clk    = 1'b0;
  logic       rst_n  = 1'b0;
  logic       en     = 1'b0;
  logic [4:0] code;
  logic       done;
  logic       strobe;
  logic       cmp;
  real        vin    = 1.5;
  real        iload  = 1e-3;
  real        trim_ref = TARGET;
  real        vout;
  real        y;
  real        iin;
  real        vout_untrimmed;
  bit         first_strobe = 1'b1;
  string      blocks;

  devcoreldo_model #(.STEP_NS(1.0)) model (
    .vin, .iload, .trim_ref, .en, .code, .strobe, .vout, .y, .iin, .cmp
  );

  ldo_trim trim (
    .clk, .rst_n, .en, .ovr(1'b0), .ovr_code(5'd0), .cmp, .code, .done, .strobe
  );

  always #500 clk = ~clk;

  // untrimmed VOUT at code 16, read at the first strobe
  always @(posedge strobe)
    if (first_strobe) begin
      vout_untrimmed = vout;
      first_strobe   = 1'b0;
    end

  initial begin
    if (!$value$plusargs("blocks=%s", blocks)) $fatal(1, "no +blocks=FILE");
    model.load_blocks(blocks);

    #1000  rst_n = 1'b1;
    #1000  en    = 1'b1;

    fork
      wait (done);
      #200000 $fatal(1, "the search did not finish in 200 us");
    join_any
    disable fork;

    // settle on the final code
    #20000;
    $display("untrimmed_error_mv = %.4f", (vout_untrimmed - TARGET) * 1e3);
    $display("trim_error_mv = %.4f", (vout - TARGET) * 1e3);
    $display("final_code = %0d", code);
    $display("code_at_rail = %0d", (code == 5'd0 || code == 5'd31) ? 1 : 0);
    $finish;
  end

endmodule
