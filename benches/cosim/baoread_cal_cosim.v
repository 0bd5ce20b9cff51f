// -----------------------------------------------------------------------------
// baoread_cal_cosim.v     Start-up FSM wrapped for ngspice d_cosim
// -----------------------------------------------------------------------------

// vlnggen orders the ports of its top by its own rule, and its shim sets an
// input bit with a shift of a 32-bit int, so a port wider than 32 bits loses
// its upper bits to the lower ones. The FSM is therefore reached through two
// input vectors of at most 32 bits and one output vector, and the bench reads
// their order back from the generated inputs.h.
module baoread_cal_cosim (
  input  wire [23:0] pins_in,
  input  wire [15:0] q_in,
  output wire [27:0] pins_out
);

  baoread_cal fsm (
    .clk      (pins_in[0]),
    .rst_n    (pins_in[1]),
    .user_a   (pins_in[5:2]),
    .user_en  (pins_in[6]),
    .user_we  (pins_in[7]),
    .user_d   (pins_in[23:8]),
    .mem_q    (q_in),
    .mem_a    (pins_out[3:0]),
    .mem_en   (pins_out[4]),
    .mem_we   (pins_out[5]),
    .mem_d    (pins_out[21:6]),
    .mem_ref  (pins_out[25:22]),
    .ready    (pins_out[26]),
    .cal_fail (pins_out[27])
  );

endmodule
