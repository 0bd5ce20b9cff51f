// -----------------------------------------------------------------------------
// baoread_cal_cosim.v     Start-up FSM wrapped for ngspice d_cosim
// -----------------------------------------------------------------------------

// vlnggen orders the ports of its top by its own rule, and its shim sets an
// input bit and reads an output bit with a shift of a 32-bit int, so a port
// wider than 32 bits loses its upper bits to the lower ones. The FSM is
// therefore reached through vectors of at most 31 bits, and the bench reads
// their order back from the generated inputs.h and outputs.h.
module baoread_cal_cosim (
  input  wire [28:0] pins_in,
  input  wire [15:0] q_in,
  input  wire [15:0] bq_in,
  output wire [27:0] pins_out,
  output wire [4:0]  port_b_out
);

  baoread_cal fsm (
    .clk      (pins_in[0]),
    .rst_n    (pins_in[1]),
    .user_a   (pins_in[5:2]),
    .user_en  (pins_in[6]),
    .user_we  (pins_in[7]),
    .user_d   (pins_in[23:8]),
    .user_ba  (pins_in[27:24]),
    .user_ben (pins_in[28]),
    .mem_q    (q_in),
    .mem_bq   (bq_in),
    .mem_a    (pins_out[3:0]),
    .mem_en   (pins_out[4]),
    .mem_we   (pins_out[5]),
    .mem_d    (pins_out[21:6]),
    .mem_ref  (pins_out[25:22]),
    .ready    (pins_out[26]),
    .cal_fail (pins_out[27]),
    .mem_ba   (port_b_out[3:0]),
    .mem_ben  (port_b_out[4])
  );

endmodule
