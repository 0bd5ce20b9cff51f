// -----------------------------------------------------------------------------
// baoread_cal_reset_tb.sv    Reset test of the start-up FSM
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module baoread_cal_reset_tb;

  localparam realtime PERIOD       = 10.0;
  localparam int      RESET_CYCLES = 4;
  localparam int      RUN_CYCLES   = 80;
  localparam int      AFTER_READY  = 16;
  localparam int      CYCLE_LIMIT  = 200;

  // ---------------------------------------------------------------------------
  // Design and macro
  // ---------------------------------------------------------------------------

  logic              clk = 1'b0;
  logic              rst_n;
  `include "baoread_cal_harness.svh"

  int cycle_count;

  always @(posedge clk) begin
    cycle_count++;
    if (cycle_count > CYCLE_LIMIT) $fatal(1, "watchdog: still running after %0d cycles", CYCLE_LIMIT);
  end

  // ---------------------------------------------------------------------------
  // Unknown output bits
  // ---------------------------------------------------------------------------

  // Outputs are counted at every edge and 1 ps after every change once reset
  // has been asserted, so an unknown between edges is seen too. The wait
  // skips the delta cycles in which the multiplexer and its select are still
  // being updated at the same instant.
  bit  armed;
  int  unknowns;
  int  samples;

  function automatic int unknown_bits();
    logic [32:0] outputs;
    int          count;

    outputs = {mem_a, mem_en, mem_we, mem_d, mem_ba, mem_ben, mem_ref, ready, cal_fail};
    count   = 0;
    for (int b = 0; b < 33; b++)
      if (outputs[b] !== 1'b0 && outputs[b] !== 1'b1) count++;
    return count;
  endfunction

  task automatic sample(input string where);
    int count;

    count = unknown_bits();
    samples++;
    if (count != 0) begin
      unknowns += count;
      $display("UNKNOWN %s: a %b en %b we %b d %b ba %b ben %b ref %b ready %b cal_fail %b",
               where, mem_a, mem_en, mem_we, mem_d, mem_ba, mem_ben, mem_ref, ready, cal_fail);
    end
  endtask

  always @(mem_a, mem_en, mem_we, mem_d, mem_ba, mem_ben, mem_ref, ready, cal_fail)
    if (armed) begin
      #(0.001);
      sample($sformatf("change at %0.3f ns", $realtime));
    end

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  int ready_edge;

  task automatic both_edges(input string phase, input int cycle);
    @(posedge clk);
    #(0.1) sample($sformatf("%s, rising edge %0d", phase, cycle));
    @(negedge clk);
    #(0.1) sample($sformatf("%s, falling edge %0d", phase, cycle));
  endtask

  initial begin
    armed      = 1'b0;
    unknowns   = 0;
    samples    = 0;
    ready_edge = 0;

    // known inputs, reset unknown as at power-up
    user_a      = 4'd9;
    user_en     = 1'b1;
    user_we     = 1'b1;
    user_d      = 16'hc3a5;
    user_ba     = 4'd6;
    user_ben    = 1'b1;
    pass_mask   = '1;
    b_pass_mask = '1;
    flip        = 16'h0001;

    // assert between edges so that only the asynchronous path clears the state
    #(PERIOD * 0.3);
    rst_n = 1'b0;
    armed = 1'b1;
    #(0.1) sample("reset asserted");

    for (int c = 1; c <= RESET_CYCLES; c++) both_edges("in reset", c);

    rst_n = 1'b1;
    for (int c = 1; c <= RUN_CYCLES; c++) begin
      both_edges(ready === 1'b1 ? "after READY" : "before READY", c);
      if (ready === 1'b1 && ready_edge == 0) ready_edge = c;
      if (ready_edge != 0) begin
        user_a   = 4'(c);
        user_en  = ~user_en;
        user_we  = c[1];
        user_d   = ~user_d ^ 16'(c);
        user_ba  = 4'(15 - c);
        user_ben = ~user_ben;
      end
    end

    if (ready_edge == 0)
      $fatal(1, "READY not raised within %0d cycles of reset release", RUN_CYCLES);
    if (RUN_CYCLES - ready_edge < AFTER_READY)
      $fatal(1, "only %0d cycles seen after READY", RUN_CYCLES - ready_edge);

    // a second reset from the user phase
    #(PERIOD * 0.3);
    rst_n = 1'b0;
    #(0.1) sample("second reset asserted");
    for (int c = 1; c <= RESET_CYCLES; c++) both_edges("in second reset", c);

    $display("READY at rising edge %0d, %0d samples", ready_edge, samples);
    $display("reset_unknowns = %0d", unknowns);
    $display("end of simulation at cycle %0d", cycle_count);
    $finish;
  end

endmodule
