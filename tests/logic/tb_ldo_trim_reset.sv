// -----------------------------------------------------------------------------
// tb_ldo_trim_reset.sv  unknown outputs of the trim logic after reset
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_ldo_trim_reset;

  localparam time PERIOD = 1000;

  logic       clk        = 1'b0;
  logic       clk_enable = 1'b0;
  logic       rst_n;
  logic       en;
  logic       ovr;
  logic [4:0] ovr_code;
  logic       cmp;
  logic [4:0] code;
  logic       done;
  logic       strobe;

  ldo_trim dut (.*);

  always #(PERIOD / 2) if (clk_enable) clk = ~clk;

  // The comparator latch powers up unknown, then alternates its decisions
  always @(posedge strobe) #5 cmp = (cmp === 1'b0);

  int unknown = 0;
  int samples = 0;

  task automatic sample(input string where);
    int bad = 0;
    for (int b = 0; b < 5; b++) if ($isunknown(code[b])) bad++;
    if ($isunknown(done))   bad++;
    if ($isunknown(strobe)) bad++;
    if (bad != 0) $display("FAIL at %0t: %0d unknown outputs %s", $realtime, bad, where);
    unknown += bad;
    samples++;
  endtask

  initial begin
    $timeformat(-6, 3, " us", 0);

    // Pins as a tester leaves them: OVR_CODE floating, comparator unknown
    en       = 1'b0;
    ovr      = 1'b0;
    ovr_code = 5'bx;
    cmp      = 1'bx;

    #10 rst_n = 1'b0;
    #1 sample("in reset before the first clock edge");

    clk_enable = 1'b1;
    repeat (5) begin
      @(negedge clk);
      sample("in reset with CLK running");
    end

    rst_n = 1'b1;
    repeat (10) begin
      @(negedge clk);
      sample("after reset with EN low");
    end

    en = 1'b1;
    repeat (120) begin
      @(negedge clk);
      sample("during the search");
    end

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    if (unknown != 0) $fatal(1);
    $finish;
  end

endmodule
