// -----------------------------------------------------------------------------
// tb_ldo_trim.sv  self-checking testbench of the trim search
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_ldo_trim;

  // ---------------------------------------------------------------------------
  // Timing
  // ---------------------------------------------------------------------------

  localparam int  N_START    = 24;
  localparam int  N_SETTLE   = 8;
  localparam time PERIOD     = 1000;
  localparam int  BIT_CYCLES = N_SETTLE + 2;

  // Edges from an input change between clock edges: two synchroniser stages
  // and the edge that starts the search come before N_START.
  localparam int FIRST_STROBE = 3 + N_START + N_SETTLE + 1;
  localparam int LAST_STROBE  = FIRST_STROBE + 4 * BIT_CYCLES;
  localparam int DONE_EDGE    = LAST_STROBE + 2;   // strobe and confirm cycles

  localparam real STEP_MV  = 5.5;
  localparam int  ALL_LOW  = 40;

  // ---------------------------------------------------------------------------
  // Device under test
  // ---------------------------------------------------------------------------

  logic       clk        = 1'b0;
  logic       clk_enable = 1'b1;
  logic       rst_n;
  logic       en         = 1'b0;
  logic       ovr        = 1'b0;
  logic [4:0] ovr_code   = 5'd0;
  logic       cmp        = 1'b0;
  logic [4:0] code;
  logic       done;
  logic       strobe;

  ldo_trim #(.N_START(N_START), .N_SETTLE(N_SETTLE)) dut (.*);

  always #(PERIOD / 2) if (clk_enable) clk = ~clk;

  int unsigned edge_count = 0;

  always @(posedge clk) edge_count++;

  // ---------------------------------------------------------------------------
  // Regulator and comparator
  // ---------------------------------------------------------------------------

  // VOUT is kept relative to TRIM_REF and follows the tap with a 1 us time
  // constant, so a decision taken before settling or under OVR is wrong.
  real offset_mv;
  real vout_mv = -1200.0;

  function automatic real vout_final(input logic [4:0] tap, input logic on);
    return on ? offset_mv + (real'(tap) - 16.0) * STEP_MV : -1200.0;
  endfunction

  always #100 vout_mv += (vout_final(code, en) - vout_mv) * 0.0952;

  always @(posedge strobe) #5 cmp = (vout_mv > 0.0);

  // Largest code at or below TRIM_REF, code 0 when there is none
  function automatic logic [4:0] expected_code();
    logic [4:0] tap = '0;
    for (int b = 4; b >= 0; b--) begin
      tap[b] = 1'b1;
      if (vout_final(tap, 1'b1) > 0.0) tap[b] = 1'b0;
    end
    return tap;
  endfunction

  function automatic logic [4:0] expected_trial(input int index);
    logic [4:0] tap = '0;
    for (int b = 4; b > 4 - index; b--) begin
      tap[b] = 1'b1;
      if (vout_final(tap, 1'b1) > 0.0) tap[b] = 1'b0;
    end
    tap[4 - index] = 1'b1;
    return tap;
  endfunction

  // Target code 40 puts VOUT below TRIM_REF at every code, -1 above it
  task automatic set_target(input int target);
    offset_mv = -(real'(target) - 16.0) * STEP_MV - STEP_MV / 2.0;
  endtask

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------

  int passed = 0;
  int failed = 0;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %0t: %s", $realtime, what);
    end
  endtask

  // Strobe record
  int unsigned strobe_edges[$];
  logic [4:0]  strobe_codes[$];
  int unsigned mark;
  bit          settle_check = 1'b1;
  time         code_changed = 0;
  bit          strobe_last  = 1'b0;
  int unsigned done_edge;

  always @(code) code_changed = $time;

  always @(posedge done) done_edge = edge_count;

  always @(posedge strobe) begin
    strobe_edges.push_back(edge_count);
    strobe_codes.push_back(code);
    if (settle_check && $time - code_changed < (N_SETTLE + 1) * PERIOD)
      check(1'b0, $sformatf("strobe %0d ns after a code change", $time - code_changed));
  end

  always @(posedge clk) begin
    if (strobe && strobe_last) check(1'b0, "strobe high for more than one cycle");
    strobe_last = strobe;
  end

  always @(negedge done)
    if (rst_n !== 1'b0) check(1'b0, "TRIM_DONE fell without reset");

  // ---------------------------------------------------------------------------
  // Stimulus helpers
  // ---------------------------------------------------------------------------

  task automatic edges(input int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  task automatic between_edges();
    @(negedge clk);
  endtask

  task automatic clear_record();
    strobe_edges.delete();
    strobe_codes.delete();
    mark = edge_count;
  endtask

  task automatic power_up(input int target);
    set_target(target);
    clk_enable = 1'b1;
    between_edges();
    rst_n    = 1'b0;
    en       = 1'b0;
    ovr      = 1'b0;
    ovr_code = 5'd0;
    edges(3);
    between_edges();
    rst_n = 1'b1;
    edges(3);
    between_edges();
  endtask

  task automatic start();
    between_edges();
    en = 1'b1;
    clear_record();
  endtask

  // Edges from the mark to TRIM_DONE, -1 when it did not rise
  task automatic wait_done(input int limit, output int latency);
    int n = 0;
    latency = -1;
    while (!done && n < limit) begin
      edges(1);
      n++;
    end
    if (done) latency = done_edge - mark;
  endtask

  // A whole search from the mark: timing, trial codes and result
  task automatic check_search(input string name);
    int         latency;
    logic [4:0] expected = expected_code();
    wait_done(DONE_EDGE + 20, latency);
    check(latency == DONE_EDGE,
          $sformatf("%s: TRIM_DONE after %0d edges, expected %0d", name, latency, DONE_EDGE));
    check(code === expected,
          $sformatf("%s: code %0d, expected %0d", name, code, expected));
    check(strobe_edges.size() == 5,
          $sformatf("%s: %0d strobes, expected 5", name, strobe_edges.size()));
    for (int i = 0; i < strobe_edges.size() && i < 5; i++) begin
      check(strobe_edges[i] - mark == FIRST_STROBE + i * BIT_CYCLES,
            $sformatf("%s: strobe %0d at edge %0d, expected %0d",
                      name, i, strobe_edges[i] - mark, FIRST_STROBE + i * BIT_CYCLES));
      check(strobe_codes[i] === expected_trial(i),
            $sformatf("%s: trial %0d at code %0d, expected %0d",
                      name, i, strobe_codes[i], expected_trial(i)));
    end
  endtask

  // Nothing moves for a number of edges
  task automatic check_quiet(input string name, input int count, input logic [4:0] held,
                             input logic done_held);
    int strobes = strobe_edges.size();
    bit steady  = 1'b1;
    repeat (count) begin
      edges(1);
      if (code !== held || done !== done_held) steady = 1'b0;
    end
    check(steady, $sformatf("%s: code or TRIM_DONE moved (code %0d, done %b)", name, code, done));
    check(strobe_edges.size() == strobes,
          $sformatf("%s: %0d strobes where none was due", name, strobe_edges.size() - strobes));
  endtask

  task automatic stop_clock(input logic level);
    if (clk !== level) @(clk);
    #1 clk_enable = 1'b0;
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  task automatic case_search();
    for (int target = -1; target <= 32; target++) begin
      int t;
      t = (target == 32) ? ALL_LOW : target;
      power_up(t);
      start();
      check_search($sformatf("search for target %0d", t));
      check_quiet($sformatf("hold after target %0d", t), 30, expected_code(), 1'b1);
    end
  endtask

  task automatic case_reset_release_en_high();
    power_up(21);
    between_edges();
    rst_n = 1'b0;
    en    = 1'b1;
    edges(5);
    between_edges();
    rst_n = 1'b1;
    clear_record();
    check_search("reset released with EN high");

    power_up(9);
    between_edges();
    rst_n    = 1'b0;
    en       = 1'b1;
    ovr      = 1'b1;
    ovr_code = 5'd3;
    edges(5);
    between_edges();
    rst_n        = 1'b1;
    settle_check = 1'b0;
    clear_record();
    check_quiet("reset released with EN and OVR high", 120, 5'd3, 1'b0);
    between_edges();
    ovr = 1'b0;
    #1 check(code === 5'd16, $sformatf("OVR fall after reset: code %0d, expected 16", code));
    settle_check = 1'b1;
    clear_record();
    check_search("OVR fall after reset");

    power_up(12);
    check_quiet("reset released with EN low", 100, 5'd16, 1'b0);
    start();
    check_search("EN rise long after reset");
  endtask

  task automatic case_reset_mid_search();
    int points[] = '{2, 10, 27, 35, 36, 37, 50, LAST_STROBE, LAST_STROBE + 1, DONE_EDGE + 3};
    foreach (points[i]) begin
      string name;
      name = $sformatf("RST_N low at edge %0d", points[i]);
      power_up(21 - i);
      start();
      edges(points[i]);
      between_edges();
      #100 rst_n = 1'b0;
      #1 check(code === 5'd16 && done === 1'b0 && strobe === 1'b0,
               $sformatf("%s: code %0d, done %b, strobe %b at once", name, code, done, strobe));
      if (i % 2) begin
        #200 rst_n = 1'b1;
      end else begin
        check_quiet(name, 4, 5'd16, 1'b0);
        between_edges();
        rst_n = 1'b1;
      end
      clear_record();
      check_search($sformatf("search after %s", name));
    end
  endtask

  task automatic case_reset_clock_stopped();
    power_up(26);
    start();
    edges(40);
    stop_clock(1'b1);
    #300 rst_n = 1'b0;
    #1 check(code === 5'd16 && done === 1'b0 && strobe === 1'b0,
             "RST_N low with CLK stopped: outputs not cleared");
    #20000 rst_n = 1'b1;
    #20000 check(code === 5'd16 && done === 1'b0 && strobe === 1'b0,
                 "RST_N released with CLK stopped: outputs moved");
    clear_record();
    clk_enable = 1'b1;
    check_search("CLK restarted after reset");
  endtask

  task automatic case_en_after_done();
    power_up(21);
    start();
    check_search("search before EN toggles");
    for (int n = 0; n < 3; n++) begin
      between_edges();
      en = 1'b0;
      check_quiet($sformatf("EN low %0d after TRIM_DONE", n), 10 + 90 * n, 5'd21, 1'b1);
      between_edges();
      en = 1'b1;
      check_quiet($sformatf("EN high %0d after TRIM_DONE", n), 120, 5'd21, 1'b1);
    end
  endtask

  // An EN fall seen before the last strobe rises must abandon the search
  task automatic case_en_fall_sweep();
    for (int j = 1; j <= DONE_EDGE + 1; j++) begin
      string name;
      int    latency;
      name = $sformatf("EN fall after edge %0d", j);
      power_up(21);
      start();
      edges(j);
      between_edges();
      en = 1'b0;
      if (j < LAST_STROBE) begin
        edges(3);
        check(code === 5'd16 && done === 1'b0,
              $sformatf("%s: code %0d, done %b, expected 16 and 0", name, code, done));
        check_quiet(name, 20, 5'd16, 1'b0);
        between_edges();
        en = 1'b1;
        clear_record();
        check_search($sformatf("search after %s", name));
      end else begin
        wait_done(DONE_EDGE + 20, latency);
        check(latency == DONE_EDGE && code === 5'd21,
              $sformatf("%s: TRIM_DONE after %0d edges with code %0d", name, latency, code));
        between_edges();
        en = 1'b1;
        check_quiet($sformatf("EN rise after %s", name), 100, 5'd21, 1'b1);
      end
    end
  endtask

  // An OVR rise seen before the last strobe rises must abandon the search
  task automatic case_ovr_sweep();
    for (int j = 1; j <= DONE_EDGE + 1; j++) begin
      string      name;
      logic [4:0] force_code;
      bit         steady;
      name       = $sformatf("OVR high after edge %0d", j);
      force_code = (j % 2) ? 5'd0 : 5'd31;
      steady     = 1'b1;
      power_up(21);
      ovr_code = force_code;
      start();
      edges(j);
      between_edges();
      settle_check = 1'b0;
      ovr = 1'b1;
      #1 check(code === force_code, $sformatf("%s: code %0d at once, expected %0d", name, code, force_code));
      repeat (12) begin
        edges(1);
        if (code !== force_code) steady = 1'b0;
        if (j < LAST_STROBE && done !== 1'b0) steady = 1'b0;
      end
      check(steady, $sformatf("%s: code left OVR_CODE or TRIM_DONE rose", name));
      between_edges();
      ovr = 1'b0;
      settle_check = 1'b1;
      if (j < LAST_STROBE) begin
        #1 check(code === 5'd16, $sformatf("%s: code %0d after OVR fall, expected 16", name, code));
        clear_record();
        check_search($sformatf("search after %s", name));
      end else begin
        #1 check(done === 1'b1 && code === 5'd21,
                 $sformatf("%s: done %b, code %0d after OVR fall", name, done, code));
        check_quiet($sformatf("after %s", name), 100, 5'd21, 1'b1);
      end
    end
  endtask

  task automatic case_ovr_through_enable();
    power_up(7);
    ovr_code = 5'd3;
    between_edges();
    ovr          = 1'b1;
    settle_check = 1'b0;
    start();
    check_quiet("OVR held through EN rise", 150, 5'd3, 1'b0);
    between_edges();
    ovr = 1'b0;
    #1 check(code === 5'd16, $sformatf("OVR released after EN: code %0d, expected 16", code));
    settle_check = 1'b1;
    clear_record();
    check_search("OVR released after EN");
  endtask

  task automatic case_ovr_after_done();
    power_up(21);
    start();
    check_search("search before OVR toggles");

    ovr_code = 5'd0;
    between_edges();
    ovr = 1'b1;
    #1 check(code === 5'd0 && done === 1'b1, "OVR after TRIM_DONE: code or TRIM_DONE wrong");
    check_quiet("OVR high after TRIM_DONE", 20, 5'd0, 1'b1);
    ovr_code = 5'd31;
    #1 check(code === 5'd31, "OVR_CODE change under OVR not applied");
    check_quiet("OVR_CODE changed after TRIM_DONE", 20, 5'd31, 1'b1);
    between_edges();
    ovr = 1'b0;
    #1 check(code === 5'd21, $sformatf("OVR fall after TRIM_DONE: code %0d, expected 21", code));
    check_quiet("after OVR pulse", 100, 5'd21, 1'b1);

    // a pulse that meets no clock edge
    ovr_code = 5'd9;
    between_edges();
    #100 ovr = 1'b1;
    #1 check(code === 5'd9, "short OVR pulse not applied");
    #200 ovr = 1'b0;
    #1 check(code === 5'd21, "code not back after short OVR pulse");

    between_edges();
    en = 1'b0;
    ovr = 1'b1;
    check_quiet("OVR with EN low after TRIM_DONE", 200, 5'd9, 1'b1);
    between_edges();
    ovr = 1'b0;
    en  = 1'b1;
    check_quiet("after OVR with EN low", 120, 5'd21, 1'b1);
  endtask

  task automatic case_ovr_in_reset();
    power_up(21);
    ovr_code = 5'd5;
    between_edges();
    rst_n = 1'b0;
    ovr   = 1'b1;
    #1 check(code === 5'd5 && done === 1'b0, "OVR in reset: OVR_CODE not applied");
    between_edges();
    ovr = 1'b0;
    #1 check(code === 5'd16, "OVR fall in reset: code not 16");
    rst_n = 1'b1;
  endtask

  task automatic case_clock_stop();
    logic [4:0] held_code;
    int points[] = '{5, 30, FIRST_STROBE, 50, LAST_STROBE, LAST_STROBE + 1, DONE_EDGE - 1};
    foreach (points[i]) begin
      string      name;
      string      level;
      logic [4:0] held;
      logic       held_strobe;
      bit         steady;
      if (i % 2) level = "low";
      else       level = "high";
      name   = $sformatf("CLK stopped %s after edge %0d", level, points[i]);
      steady = 1'b1;
      power_up(20 + i);
      start();
      edges(points[i]);
      stop_clock(!(i % 2));
      held        = code;
      held_strobe = strobe;
      repeat (30) begin
        #10000;
        if (code !== held || strobe !== held_strobe || done !== 1'b0) steady = 1'b0;
      end
      check(steady, $sformatf("%s: outputs moved", name));
      clk_enable = 1'b1;
      check_search($sformatf("search after %s", name));
    end

    stop_clock(1'b0);
    held_code = code;
    #300000 check(code === held_code && done === 1'b1, "CLK stopped after TRIM_DONE: outputs moved");
    clk_enable = 1'b1;
  endtask

  // ---------------------------------------------------------------------------
  // Run
  // ---------------------------------------------------------------------------

  initial begin
    $timeformat(-6, 3, " us", 0);
    #10 rst_n = 1'b0;
    case_search();
    case_reset_release_en_high();
    case_reset_mid_search();
    case_reset_clock_stopped();
    case_en_after_done();
    case_en_fall_sweep();
    case_ovr_sweep();
    case_ovr_through_enable();
    case_ovr_after_done();
    case_ovr_in_reset();
    case_clock_stop();

    $display("failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1);
    $finish;
  end

  // Bound on simulated time, so a hung search ends the run
  initial begin
    #(PERIOD * 5_000_000);
    $display("FAIL: simulated time limit reached");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $fatal(1);
  end

endmodule
