// -----------------------------------------------------------------------------
// baoread_cal_harness.svh    FSM, behavioural macro and clock of the benches
// -----------------------------------------------------------------------------

// Included inside a bench module that declares clk, rst_n and PERIOD.

  logic [3:0]        user_a;
  logic              user_en;
  logic              user_we;
  logic [15:0]       user_d;
  logic [3:0]        user_ba;
  logic              user_ben;
  logic [15:0]       mem_q;
  logic [15:0]       mem_bq;
  logic [3:0]        mem_a;
  logic              mem_en;
  logic              mem_we;
  logic [15:0]       mem_d;
  logic [3:0]        mem_ba;
  logic              mem_ben;
  logic [3:0]        mem_ref;
  logic              ready;
  logic              cal_fail;
  logic [15:0][15:0] pass_mask;
  logic [15:0][15:0] b_pass_mask;
  logic [15:0]       flip;

  baoread_cal dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .user_a   (user_a),
    .user_en  (user_en),
    .user_we  (user_we),
    .user_d   (user_d),
    .user_ba  (user_ba),
    .user_ben (user_ben),
    .mem_q    (mem_q),
    .mem_bq   (mem_bq),
    .mem_a    (mem_a),
    .mem_en   (mem_en),
    .mem_we   (mem_we),
    .mem_d    (mem_d),
    .mem_ba   (mem_ba),
    .mem_ben  (mem_ben),
    .mem_ref  (mem_ref),
    .ready    (ready),
    .cal_fail (cal_fail)
  );

  baoread_macro_model macro (
    .clk         (clk),
    .a           (mem_a),
    .en          (mem_en),
    .we          (mem_we),
    .d           (mem_d),
    .ba          (mem_ba),
    .ben         (mem_ben),
    .ref_code    (mem_ref),
    .pass_mask   (pass_mask),
    .b_pass_mask (b_pass_mask),
    .flip        (flip),
    .q           (mem_q),
    .bq          (mem_bq)
  );

  always #(PERIOD / 2) clk = ~clk;
