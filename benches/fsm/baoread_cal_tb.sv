// -----------------------------------------------------------------------------
// baoread_cal_tb.sv    Self-checking testbench of the start-up FSM
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module baoread_cal_tb;

  // Edges are counted from reset release. Code k is launched at edge 3 + 3k
  // and its two pairs of reads at the two edges after it.
  localparam realtime PERIOD       = 10.0;
  localparam int      LAST_READ    = 50;
  localparam int      CODE_LAUNCH  = 53;
  localparam int      IDLE_EDGE    = 54;
  localparam int      READY_EDGE   = 55;
  localparam int      READY_LIMIT  = 120;
  localparam int      CYCLE_LIMIT  = 10000;
  localparam int      USER_VECTORS = 8;
  localparam int      RANDOM_CASES = 6;

  // ---------------------------------------------------------------------------
  // Design and macro
  // ---------------------------------------------------------------------------

  logic              clk   = 1'b0;
  logic              rst_n = 1'b0;
  `include "baoread_cal_harness.svh"

  // ---------------------------------------------------------------------------
  // Edge count and watchdog
  // ---------------------------------------------------------------------------

  int      edge_count;
  int      cycle_count;
  realtime last_rise;

  always @(posedge clk) begin
    cycle_count++;
    last_rise = $realtime;
    if (rst_n === 1'b1) edge_count++;
    else                edge_count = 0;
    if (cycle_count > CYCLE_LIMIT) $fatal(1, "watchdog: still running after %0d cycles", CYCLE_LIMIT);
  end

  // ---------------------------------------------------------------------------
  // Check count
  // ---------------------------------------------------------------------------

  int    checks;
  int    failures;
  string case_name;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL [%s] %s", case_name, what);
    end
  endtask

  // ---------------------------------------------------------------------------
  // REF monitor
  // ---------------------------------------------------------------------------

  // REF may move only at the rising edge of a REF launch, from release until
  // the next reset.
  bit    watch_ref;
  int    stray_ref;
  string stray_ref_edges;

  function automatic bit ref_launch(input int i);
    return (i >= 3 && i <= LAST_READ && (i - 3) % 3 == 0) || i == CODE_LAUNCH;
  endfunction

  always @(mem_ref)
    if (watch_ref && rst_n === 1'b1 && !(ref_launch(edge_count) && $realtime == last_rise)) begin
      stray_ref++;
      stray_ref_edges = {stray_ref_edges, $sformatf(" %0d (t = %0.2f ns)", edge_count, $realtime)};
    end

  // ---------------------------------------------------------------------------
  // Reference window search
  // ---------------------------------------------------------------------------

  // Every run of passing codes is tried, lowest first, so a tie keeps the
  // lower run.
  task automatic expected_window(input logic [15:0] pass, output logic [3:0] code,
                                 output bit fail, output int length);
    int  low;
    bit  all;

    low    = 0;
    length = 0;
    for (int first = 0; first < 16; first++)
      for (int last = first; last < 16; last++) begin
        all = 1'b1;
        for (int k = first; k <= last; k++) all &= pass[k];
        if (all && last - first + 1 > length) begin
          length = last - first + 1;
          low    = first;
        end
      end

    code = (length == 0) ? 4'd7 : 4'((2 * low + length - 1) / 2);
    fail = length < 5;
  endtask

  // ---------------------------------------------------------------------------
  // Calibration commands
  // ---------------------------------------------------------------------------

  task automatic check_launch(input int i, input logic [3:0] code);
    logic        en;
    logic        we;
    logic [3:0]  a;
    logic [15:0] d;
    logic        ben;
    logic [3:0]  ba;
    logic [3:0]  ref_code;
    string       name;
    int          k;
    bit          ok;

    en  = 1'b0;
    we  = 1'b0;
    a   = '0;
    d   = '0;
    ben = 1'b0;
    ba  = '0;

    if (i == 1) begin
      en = 1'b1; we = 1'b1; a = 4'd0; d = 16'hffff; ref_code = 4'd0;
      name = "write ffff to word 0";
    end else if (i == 2) begin
      en = 1'b1; we = 1'b1; a = 4'd15; d = 16'h0000; ref_code = 4'd0;
      name = "write 0000 to word 15";
    end else if (i <= LAST_READ) begin
      k        = (i - 3) / 3;
      ref_code = 4'(k);
      case ((i - 3) % 3)
        0:       name = $sformatf("REF launch of code %0d", k);
        1: begin
          en = 1'b1; a = 4'd0; ben = 1'b1; ba = 4'd15;
          name = $sformatf("read words 0 (A) and 15 (B) at code %0d", k);
        end
        default: begin
          en = 1'b1; a = 4'd15; ben = 1'b1; ba = 4'd0;
          name = $sformatf("read words 15 (A) and 0 (B) at code %0d", k);
        end
      endcase
    end else if (i < CODE_LAUNCH) begin
      ref_code = 4'd15;
      name     = "wait for the last compares";
    end else if (i == CODE_LAUNCH) begin
      ref_code = code;
      name     = $sformatf("REF launch of the chosen code %0d", code);
    end else begin
      ref_code = code;
      name     = "idle cycle before READY";
    end

    ok = (^{mem_en, mem_we, mem_a, mem_d, mem_ben, mem_ba, mem_ref}) !== 1'bx
         && ready === 1'b0 && cal_fail === 1'b0
         && mem_en === en && mem_ben === ben && mem_ref === ref_code
         && (!en || (mem_we === we && mem_a === a))
         && (!(en && we) || mem_d === d)
         && (!ben || mem_ba === ba);
    check(ok, $sformatf("edge %0d, %s: port has en %b we %b a %0d d %h ben %b ba %0d ref %0d, ready %b cal_fail %b",
                        i, name, mem_en, mem_we, mem_a, mem_d, mem_ben, mem_ba, mem_ref, ready, cal_fail));
  endtask

  // ---------------------------------------------------------------------------
  // User port
  // ---------------------------------------------------------------------------

  int seed = 20250101;

  task automatic scramble_user;
    user_a   = 4'($random(seed));
    user_en  = 1'($random(seed));
    user_we  = 1'($random(seed));
    user_d   = 16'($random(seed));
    user_ba  = 4'($random(seed));
    user_ben = 1'($random(seed));
  endtask

  // ---------------------------------------------------------------------------
  // One calibration
  // ---------------------------------------------------------------------------

  task automatic reset_and_release(input logic [15:0] ones_pass, input logic [15:0] zeros_pass,
                                   input logic [15:0] b_ones_pass, input logic [15:0] b_zeros_pass,
                                   input logic [15:0] flip_pattern);
    @(negedge clk);
    watch_ref = 1'b0;
    #(PERIOD / 4) rst_n = 1'b0;

    for (int w = 0; w < 16; w++) pass_mask[w] = ones_pass & zeros_pass;
    pass_mask[0]  = ones_pass;
    pass_mask[15] = zeros_pass;
    for (int w = 0; w < 16; w++) b_pass_mask[w] = b_ones_pass & b_zeros_pass;
    b_pass_mask[0]  = b_ones_pass;
    b_pass_mask[15] = b_zeros_pass;
    flip            = flip_pattern;
    macro.fill(16'(seed));
    macro.unknown_inputs = 0;
    stray_ref            = 0;
    stray_ref_edges      = "";
    scramble_user();

    repeat (2) @(negedge clk);
    rst_n     = 1'b1;
    watch_ref = 1'b1;
  endtask

  // Words 0 and 15 get their own passing masks, the other words the codes at
  // which both pass. Port B reads fail where the masks of either port fail.
  task automatic run_dual_case(input string name, input logic [15:0] ones_pass,
                               input logic [15:0] zeros_pass, input logic [15:0] b_ones_pass,
                               input logic [15:0] b_zeros_pass, input logic [15:0] flip_pattern);
    logic [3:0] code;
    bit         fail;
    int         length;
    int         ready_edge;
    logic [3:0] launched_ref;

    case_name = name;
    expected_window(ones_pass & zeros_pass & b_ones_pass & b_zeros_pass, code, fail, length);
    reset_and_release(ones_pass, zeros_pass, b_ones_pass, b_zeros_pass, flip_pattern);

    // calibration, with the user port moving every cycle
    ready_edge = 0;
    for (int i = 1; i <= READY_LIMIT; i++) begin
      @(negedge clk);
      if (edge_count != i) $fatal(1, "bench lost count: edge %0d where %0d was expected", edge_count, i);
      if (ready === 1'b1 && ready_edge == 0) ready_edge = i;
      if (i <= IDLE_EDGE) check_launch(i, code);
      if (i == CODE_LAUNCH) launched_ref = mem_ref;
      if (i == IDLE_EDGE)
        check(mem_en === 1'b0 && mem_ref === launched_ref,
              $sformatf("idle cycle: en %b, REF %0d after a launch of %0d", mem_en, mem_ref, launched_ref));
      scramble_user();
      if (ready_edge != 0 && i >= READY_EDGE) break;
    end

    // result
    if (ready_edge == 0)
      check(1'b0, $sformatf("READY not raised within %0d edges of release", READY_LIMIT));
    else
      check(ready_edge == READY_EDGE, $sformatf("READY rose at edge %0d, expected %0d", ready_edge, READY_EDGE));
    check(ready === 1'b1 && mem_ref === code,
          $sformatf("code %0d chosen, expected %0d (window of %0d codes), ready %b", mem_ref, code, length, ready));
    check(ready === 1'b1 && cal_fail === fail,
          $sformatf("CAL_FAIL %b, expected %b (window of %0d codes), ready %b", cal_fail, fail, length, ready));

    // user port through the multiplexer, changed off the edges as well
    for (int v = 0; v < USER_VECTORS; v++) begin
      #(PERIOD * 0.35);
      scramble_user();
      #(0.1);
      check(ready === 1'b1 && cal_fail === fail && mem_ref === code
            && mem_a === user_a && mem_en === user_en && mem_we === user_we && mem_d === user_d
            && mem_ba === user_ba && mem_ben === user_ben,
            $sformatf("user vector %0d: a %0d/%0d en %b/%b we %b/%b d %h/%h ba %0d/%0d ben %b/%b ref %0d, ready %b",
                      v, mem_a, user_a, mem_en, user_en, mem_we, user_we, mem_d, user_d,
                      mem_ba, user_ba, mem_ben, user_ben, mem_ref, ready));
    end

    @(negedge clk);
    check(stray_ref == 0, $sformatf("REF moved outside a REF launch at edge%s", stray_ref_edges));
    check(macro.unknown_inputs == 0,
          $sformatf("macro captured %0d commands with unknown inputs", macro.unknown_inputs));
  endtask

  task automatic run_case(input string name, input logic [15:0] ones_pass,
                          input logic [15:0] zeros_pass, input logic [15:0] flip_pattern);
    run_dual_case(name, ones_pass, zeros_pass, 16'hffff, 16'hffff, flip_pattern);
  endtask

  // A reset in the middle of the sweep, before a whole calibration
  task automatic run_aborted(input logic [15:0] pass, input int edges);
    reset_and_release(pass, pass, pass, pass, 16'h0001);
    repeat (edges) @(negedge clk);
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  logic [15:0] random_pass;
  logic [15:0] random_b_pass;
  int          random_low;
  int          random_length;

  initial begin
    checks      = 0;
    failures    = 0;
    watch_ref   = 1'b0;
    pass_mask   = '1;
    b_pass_mask = '1;
    flip        = 16'h0001;
    scramble_user();

    run_case("no passing code",                     16'h0000, 16'h0000, 16'h0001);
    run_case("no passing code, all bits flipped",   16'h0000, 16'h0000, 16'hffff);
    run_case("one code (6)",                        16'h0040, 16'h0040, 16'h0001);
    run_case("one code (15), all bits flipped",     16'h8000, 16'h8000, 16'hffff);
    run_case("split window 2..4 and 9..13",         16'h3e1c, 16'h3e1c, 16'h0001);
    run_case("split window 0..7 and 9..11",         16'h0eff, 16'h0eff, 16'h8000);
    run_case("equal runs 1..5 and 9..13",           16'h3e3e, 16'h3e3e, 16'h0001);
    run_case("equal runs 0..2 and 12..14",          16'h7007, 16'h7007, 16'hffff);
    run_case("low end 0..6",                        16'h007f, 16'h007f, 16'h0001);
    run_case("high end 10..15",                     16'hfc00, 16'hfc00, 16'h0001);
    run_case("full width",                          16'hffff, 16'hffff, 16'h0001);
    run_case("exactly 5 codes 4..8",                16'h01f0, 16'h01f0, 16'h0001);
    run_case("exactly 4 codes 4..7",                16'h00f0, 16'h00f0, 16'hffff);
    run_case("even window 3..8",                    16'h01f8, 16'h01f8, 16'h0001);
    run_case("ones word fails at code 8",           16'hfeff, 16'hffff, 16'h0001);
    run_case("zeros word fails at code 7",          16'hffff, 16'hff7f, 16'h0001);
    run_case("alternate codes",                     16'h5555, 16'h5555, 16'hffff);
    run_case("later run longer, 0..4 and 6..11",    16'h0fdf, 16'h0fdf, 16'h0001);


    // port B alone failing
    run_dual_case("B fails on word 0 at code 8",           16'hffff, 16'hffff, 16'hfeff, 16'hffff, 16'h0001);
    run_dual_case("B fails on word 15 at codes 3 and 11",  16'hffff, 16'hffff, 16'hffff, 16'hf7f7, 16'h0001);
    run_dual_case("B fails on word 0 at codes 2..4",       16'hffff, 16'hffff, 16'hffe3, 16'hffff, 16'hffff);
    run_dual_case("A passes 2..14, B only 6..12",          16'h7ffc, 16'h7ffc, 16'h1fc0, 16'h1fc0, 16'h0001);
    run_dual_case("B splits A's window 1..13 at code 9",   16'h3ffe, 16'h3ffe, 16'hfdff, 16'hfdff, 16'h8000);
    run_dual_case("B words fail apart, 4 codes left",      16'hffff, 16'hffff, 16'h0fff, 16'hfff0, 16'h0001);
    run_dual_case("B fails on word 0 everywhere",          16'hffff, 16'hffff, 16'h0000, 16'hffff, 16'h0001);
    run_dual_case("B fails on word 15 everywhere",         16'hffff, 16'hffff, 16'hffff, 16'h0000, 16'hffff);
    run_dual_case("B fails everywhere",                    16'hffff, 16'hffff, 16'h0000, 16'h0000, 16'h0001);
    run_dual_case("B fails everywhere, all bits flipped",  16'hffff, 16'hffff, 16'h0000, 16'h0000, 16'hffff);

    run_aborted(16'h0000, 30);
    run_case("reset mid-sweep, then 4..13",         16'h3ff0, 16'h3ff0, 16'h0001);

    for (int r = 0; r < RANDOM_CASES; r++) begin
      random_low    = $unsigned($random(seed)) % 16;
      random_length = 1 + $unsigned($random(seed)) % (16 - random_low);
      random_pass   = 16'(((32'd1 << random_length) - 1) << random_low)
                      | 16'($random(seed) & $random(seed) & $random(seed));
      run_case($sformatf("random %0d, pass %h", r, random_pass), random_pass, random_pass,
               (r % 2) ? 16'hffff : 16'(1 << r));
    end

    // random faults of port B alone
    for (int r = 0; r < RANDOM_CASES; r++) begin
      random_low    = $unsigned($random(seed)) % 16;
      random_length = 1 + $unsigned($random(seed)) % (16 - random_low);
      random_b_pass = 16'(((32'd1 << random_length) - 1) << random_low)
                      | 16'($random(seed) & $random(seed));
      run_dual_case($sformatf("random B %0d, pass %h", r, random_b_pass), 16'hffff, 16'hffff,
                    (r % 2) ? random_b_pass : 16'hffff, (r % 3) ? random_b_pass : 16'hffff,
                    (r % 2) ? 16'(1 << r) : 16'hffff);
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("end of simulation at cycle %0d", cycle_count);
    $finish;
  end

endmodule
