// -----------------------------------------------------------------------------
// baoread_macro_model.sv    Cycle model of the macro port
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module baoread_macro_model #(
  parameter realtime ACCESS = 2.5
) (
  input  logic              clk,
  input  logic [3:0]        a,
  input  logic              en,
  input  logic              we,
  input  logic [15:0]       d,
  input  logic [3:0]        ba,
  input  logic              ben,
  input  logic [3:0]        ref_code,
  input  logic [15:0][15:0] pass_mask,
  input  logic [15:0][15:0] b_pass_mask,
  input  logic [15:0]       flip,
  output logic [15:0]       q,
  output logic [15:0]       bq
);

  logic [15:0] words [16];
  int          unknown_inputs;

  task automatic fill(input logic [15:0] pattern);
    for (int w = 0; w < 16; w++) words[w] = pattern ^ 16'(w * 16'h1111);
  endtask

  initial begin
    q              = 16'h3c3c;
    bq             = 16'hc3c3;
    unknown_inputs = 0;
    fill(16'h5a5a);
  end

  // ---------------------------------------------------------------------------
  // Sensing
  // ---------------------------------------------------------------------------

  // A word read at a failing code comes back with the flip pattern applied,
  // turned left by the code, so a one-bit pattern corrupts a different bit at
  // every code. Port B fails where either mask fails, so its own mask adds
  // faults of port B alone.
  function automatic logic [15:0] sensed(input logic [3:0] word, input logic [3:0] code,
                                         input bit port_b);
    logic [255:0] passing;
    logic [255:0] b_passing;
    logic [31:0]  turned;
    passing   = pass_mask;
    b_passing = b_pass_mask;
    turned    = {flip, flip} << code;
    if (port_b) passing &= b_passing;
    return passing[16 * word + code] ? words[word] : words[word] ^ turned[31:16];
  endfunction

  // ---------------------------------------------------------------------------
  // Capture and execute
  // ---------------------------------------------------------------------------

  // An unknown input is counted and its command dropped, and Q keeps its word.
  // Unknowns are found by reduction, because $isunknown in Icarus 13 can
  // return a wrong value. A port B read in the cycle of a port A write gets
  // the old word.
  always @(posedge clk) begin
    if ((^{en, ben, ref_code}) === 1'bx || (en && (^{we, a}) === 1'bx) || (en && we && (^d) === 1'bx)
        || (ben && (^ba) === 1'bx))
      unknown_inputs++;
    else begin
      if (ben)
        bq <= #(ACCESS) sensed(ba, ref_code, 1'b1);
      if (en && we)
        words[a] <= d;
      else if (en)
        q <= #(ACCESS) sensed(a, ref_code, 1'b0);
    end
  end

endmodule
