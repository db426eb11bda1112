// -----------------------------------------------------------------------------
// tb_ldo_trim_model.sv  trim logic checked around the regulator model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_ldo_trim_model;

  // ---------------------------------------------------------------------------
  // Timing and tolerances
  // ---------------------------------------------------------------------------

  localparam int  N_START    = 24;
  localparam int  N_SETTLE   = 8;
  localparam time PERIOD     = 1000;
  localparam int  BIT_CYCLES = 1 + N_SETTLE + 1;

  // Edges counted from an input change between clock edges: two synchroniser
  // stages and the edge that leaves IDLE come before N_START.
  localparam int FIRST_STROBE = 3 + N_START + N_SETTLE + 1;
  localparam int LAST_STROBE  = FIRST_STROBE + 4 * BIT_CYCLES;
  localparam int DONE_EDGE    = LAST_STROBE + 2;
  localparam int HOLD_EDGES   = 10;

  // A code whose static VOUT lies this close to the comparator's threshold is a
  // tie, and either decision passes. The figure is the settling still allowed
  // after N_SETTLE, so the model's VOUT at the strobe can fall on either side.
  localparam real TIE_V         = 0.5e-3;
  localparam real OFFSET_3SIGMA = 7.5e-3;

  localparam int REPORT_LIMIT = 100;

  // ---------------------------------------------------------------------------
  // Regulator model and trim logic
  // ---------------------------------------------------------------------------

  logic       clk        = 1'b0;
  logic       clk_enable = 1'b1;
  logic       rst_n      = 1'b0;
  logic       en         = 1'b0;
  logic       ovr        = 1'b0;
  logic [4:0] ovr_code   = 5'd0;
  logic [4:0] code;
  logic       done;
  logic       strobe;
  logic       cmp;
  real        vin        = 1.5;
  real        iload      = 1e-3;
  real        trim_ref   = 1.2;
  real        vout;
  real        y;
  real        iin;

  // The model keeps its default figures, the nominal estimates, because this
  // bench judges the logic and not the analog blocks. Only the comparator
  // offset is moved, through set_figure.
  devcoreldo_model #(.STEP_NS(1.0)) model (
    .vin, .iload, .trim_ref, .en, .code, .strobe, .vout, .y, .iin, .cmp
  );

  ldo_trim #(.N_START(N_START), .N_SETTLE(N_SETTLE)) dut (
    .clk, .rst_n, .en, .ovr, .ovr_code, .cmp, .code, .done, .strobe
  );

  always #(PERIOD / 2) if (clk_enable) clk = ~clk;

  int edge_count = 0;

  always @(posedge clk) edge_count++;

  // ---------------------------------------------------------------------------
  // Reference from the model's static VOUT
  // ---------------------------------------------------------------------------

  function automatic real static_vout(input logic [4:0] tap);
    return (model.vr + model.amp_offset) / model.ratio[tap];
  endfunction

  function automatic real threshold_margin(input logic [4:0] tap);
    return static_vout(tap) - trim_ref - model.cmp_offset;
  endfunction

  // Largest code with VOUT - TRIM_REF at or below the offset plus slack, 0 if none
  function automatic logic [4:0] largest_code(input real slack);
    logic [4:0] found = 5'd0;
    for (int tap = 0; tap < 32; tap++)
      if (threshold_margin(tap) <= slack) found = tap;
    return found;
  endfunction

  function automatic bit strobe_edge(input int edge_index);
    return edge_index >= FIRST_STROBE && edge_index <= LAST_STROBE
        && (edge_index - FIRST_STROBE) % BIT_CYCLES == 0;
  endfunction

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------

  int checks   = 0;
  int failures = 0;
  int ties     = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= REPORT_LIMIT) $display("FAIL at %0t: %s", $realtime, what);
    end
  endtask

  // ---------------------------------------------------------------------------
  // Expected sequence
  // ---------------------------------------------------------------------------

  // SEARCH runs from the mark, with TRIM_DONE and a held code past DONE_EDGE.
  // WAITING is the reset or abandoned state, code 16 and TRIM_DONE low.
  typedef enum {SEARCH, WAITING} phase_t;

  phase_t     phase = WAITING;
  string      search_name;
  int         mark;
  int         edge_index;
  logic [4:0] expected_code;
  logic [4:0] trial;
  bit         decision;

  task automatic begin_search(input string name);
    phase         = SEARCH;
    search_name   = name;
    mark          = edge_count;
    edge_index    = 0;
    expected_code = 5'd16;
    trial         = 5'd16;
  endtask

  function automatic logic [4:0] shown_code();
    return ovr ? ovr_code : (phase == SEARCH ? expected_code : 5'd16);
  endfunction

  function automatic bit search_done();
    return phase == SEARCH && edge_index >= DONE_EDGE;
  endfunction

  // One clock edge, checked a quarter period later
  task automatic step();
    real margin;

    @(posedge clk);
    #(PERIOD / 4);
    edge_index = edge_count - mark;

    if (phase == SEARCH && strobe_edge(edge_index - 1)) begin
      expected_code = (decision ? expected_code & ~trial : expected_code) | (trial >> 1);
      trial         = trial >> 1;
    end

    check(strobe === (phase == SEARCH && strobe_edge(edge_index)),
          $sformatf("%s, edge %0d: strobe %b", search_name, edge_index, strobe));
    check(done === search_done(),
          $sformatf("%s, edge %0d: done %b", search_name, edge_index, done));
    check(code === shown_code(),
          $sformatf("%s, edge %0d: code %0d, expected %0d",
                    search_name, edge_index, code, shown_code()));

    // VOUT follows the trial code only while EN is high and OVR low, so the
    // comparator is judged then and followed otherwise.
    if (phase == SEARCH && strobe_edge(edge_index)) begin
      margin = threshold_margin(expected_code);
      if (!en || ovr) begin
        decision = cmp;
      end else if (margin <= TIE_V && margin >= -TIE_V) begin
        decision = cmp;
        ties++;
      end else begin
        decision = margin > 0.0;
        check(cmp === decision,
              $sformatf("%s, edge %0d: comparator %b at code %0d, static VOUT %.4f V",
                        search_name, edge_index, cmp, expected_code,
                        static_vout(expected_code)));
      end
    end
  endtask

  task automatic cycles(input int count);
    repeat (count) step();
  endtask

  // The search ends, holds, and leaves the loop on the reference code
  task automatic finish_search();
    logic [4:0] low;
    logic [4:0] high;

    while (edge_index < DONE_EDGE + HOLD_EDGES) step();

    low  = largest_code(-TIE_V);
    high = largest_code(TIE_V);
    check(code >= low && code <= high,
          $sformatf("%s: final code %0d, expected %0d to %0d", search_name, code, low, high));
    check(vout - static_vout(code) <= TIE_V && vout - static_vout(code) >= -TIE_V,
          $sformatf("%s: VOUT %.4f V, static %.4f V at code %0d",
                    search_name, vout, static_vout(code), code));
    $display("%-34s code %2d (reference %0d to %0d), VOUT %.4f V",
             search_name, code, low, high, vout);
  endtask

  // An input that stops the search acts through two synchroniser stages
  task automatic abandon(input int idle_edges);
    cycles(2);
    phase = WAITING;
    cycles(idle_edges);
  endtask

  task automatic assert_reset();
    rst_n = 1'b0;
    #1;
    check(code === (ovr ? ovr_code : 5'd16) && done === 1'b0 && strobe === 1'b0,
          $sformatf("RST_N low: code %0d, done %b, strobe %b", code, done, strobe));
    phase       = WAITING;
    search_name = "reset";
  endtask

  task automatic check_override(input string name, input logic done_held);
    #1;
    check(code === ovr_code && done === done_held,
          $sformatf("%s: code %0d, expected %0d, done %b", name, code, ovr_code, done));
  endtask

  // Stops CLK low, and checks the outputs at every microsecond of the stop
  task automatic stop_clock(input int stop_us);
    logic [4:0] held_code   = code;
    logic       held_strobe = strobe;

    @(negedge clk);
    #1 clk_enable = 1'b0;
    repeat (stop_us) begin
      #1000;
      check(code === held_code && strobe === held_strobe && done === 1'b0,
            $sformatf("%s, CLK stopped: code %0d, strobe %b, done %b",
                      search_name, code, strobe, done));
    end
    clk_enable = 1'b1;
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  // OVR acts in reset, and the reset holds the search with EN high
  task automatic case_reset_release();
    cycles(3);
    ovr      = 1'b1;
    ovr_code = 5'd5;
    check_override("OVR in reset", 1'b0);
    cycles(3);
    ovr_code = 5'd27;
    check_override("OVR_CODE changed in reset", 1'b0);
    cycles(3);
    ovr = 1'b0;
    cycles(3);

    en = 1'b1;
    cycles(5);

    trim_ref = 1.19;
    rst_n    = 1'b1;
    begin_search("RST_N released, 1.19 V");
    finish_search();
  endtask

  // Neither EN nor OVR restarts a finished search
  task automatic case_after_done();
    search_name = "EN low after TRIM_DONE";
    en = 1'b0;
    cycles(8);
    en = 1'b1;
    cycles(25);

    search_name = "OVR high after TRIM_DONE";
    ovr         = 1'b1;
    ovr_code    = 5'd3;
    check_override(search_name, 1'b1);
    cycles(5);
    ovr = 1'b0;
    cycles(25);
  endtask

  task automatic case_reset_low();
    trim_ref = 1.21;
    assert_reset();
    cycles(5);
    rst_n = 1'b1;
    begin_search("RST_N low at edge 50, first try");
    cycles(50);
    assert_reset();
    cycles(5);
    rst_n = 1'b1;
    begin_search("RST_N low at edge 50, 1.21 V");
    finish_search();
  endtask

  // The latest EN fall that can abandon the search comes in the cycle before
  // the last strobe, because of the two synchroniser stages.
  task automatic case_en_fall();
    int points[] = '{10, 50, LAST_STROBE - 1};

    en = 1'b0;
    cycles(5);
    assert_reset();
    cycles(2);
    rst_n = 1'b1;
    cycles(5);

    trim_ref = 1.23;
    foreach (points[i]) begin
      en = 1'b1;
      begin_search($sformatf("EN low at edge %0d", points[i]));
      cycles(points[i]);
      en = 1'b0;
      abandon(8);
    end
    en = 1'b1;
    begin_search("EN low before TRIM_DONE, 1.23 V");
    finish_search();
  endtask

  task automatic case_override();
    trim_ref = 1.17;
    ovr      = 1'b1;
    ovr_code = 5'd9;
    assert_reset();
    cycles(3);
    rst_n       = 1'b1;
    search_name = "OVR high from reset";
    cycles(25);

    ovr = 1'b0;
    begin_search("OVR high at edge 43");
    cycles(43);
    ovr      = 1'b1;
    ovr_code = 5'd30;
    check_override(search_name, 1'b0);
    abandon(10);
    ovr = 1'b0;
    begin_search("OVR fall, 1.17 V");
    finish_search();
  endtask

  // RST_N pulses restart the search with EN held high
  task automatic search_at(input real reference, input real offset, input string name);
    trim_ref = reference;
    if (!model.set_figure("cmp_offset_v", offset)) $fatal(1, "cmp_offset_v not set");
    assert_reset();
    cycles(2);
    rst_n = 1'b1;
    begin_search(name);
    finish_search();
  endtask

  // The second stop, with the fourth strobe high, outlasts the 12 edges that
  // remain before TRIM_DONE.
  task automatic case_clock_stop();
    trim_ref = 1.20;
    assert_reset();
    cycles(2);
    rst_n = 1'b1;
    begin_search("1.20 V, CLK stopped twice");
    cycles(20);
    stop_clock(10);
    while (edge_index < LAST_STROBE - BIT_CYCLES) step();
    stop_clock(15);
    finish_search();
  endtask

  // ---------------------------------------------------------------------------
  // Run
  // ---------------------------------------------------------------------------

  initial begin
    $timeformat(-6, 3, " us", 0);
    #(PERIOD / 4);

    case_reset_release();
    case_after_done();
    case_reset_low();
    case_en_fall();
    case_override();

    search_at(1.10, 0.0,            "1.10 V, below code 0");
    search_at(1.30, 0.0,            "1.30 V, above code 31");
    search_at(1.20, OFFSET_3SIGMA,  "1.20 V, offset +7.5 mV");
    search_at(1.20, -OFFSET_3SIGMA, "1.20 V, offset -7.5 mV");
    if (!model.set_figure("cmp_offset_v", 0.0)) $fatal(1, "cmp_offset_v not set");
    case_clock_stop();

    $display("ties = %0d", ties);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // A hung run prints no failures line, so the run fails
  initial begin
    #(PERIOD * 10_000);
    $display("FAIL: simulated time limit reached");
    $fatal(1);
  end

endmodule
