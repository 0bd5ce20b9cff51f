// -----------------------------------------------------------------------------
// baoread_cal.sv    Start-up calibration of the read reference
// -----------------------------------------------------------------------------

module baoread_cal (
  input  logic        clk,
  input  logic        rst_n,

  // user port
  input  logic [3:0]  user_a,
  input  logic        user_en,
  input  logic        user_we,
  input  logic [15:0] user_d,
  input  logic [3:0]  user_ba,
  input  logic        user_ben,

  // macro port
  input  logic [15:0] mem_q,
  input  logic [15:0] mem_bq,
  output logic [3:0]  mem_a,
  output logic        mem_en,
  output logic        mem_we,
  output logic [15:0] mem_d,
  output logic [3:0]  mem_ba,
  output logic        mem_ben,
  output logic [3:0]  mem_ref,

  output logic        ready,
  output logic        cal_fail
);

  localparam logic [3:0]  ONES_WORD   = 4'd0;
  localparam logic [3:0]  ZEROS_WORD  = 4'd15;
  localparam logic [15:0] ONES        = 16'hffff;
  localparam logic [15:0] ZEROS       = 16'h0000;
  localparam logic [4:0]  MIN_WINDOW  = 5'd5;

  typedef enum logic [2:0] {
    WRITE_ONES, WRITE_ZEROS, SWEEP, DRAIN, SET_CODE, SETTLE, RAISE, DONE
  } state_t;

  // ---------------------------------------------------------------------------
  // State
  // ---------------------------------------------------------------------------

  state_t      state;
  logic [3:0]  code;
  logic [1:0]  phase;
  logic        drained;
  logic [3:0]  chosen;

  // Command launched at each edge, and the read it carries
  logic [3:0]  cal_a;
  logic        cal_en;
  logic        cal_we;
  logic [15:0] cal_d;
  logic [3:0]  cal_ba;
  logic        cal_ben;
  logic [3:0]  cal_ref;

  // A read is compared two edges after its launch: the macro captures it at
  // the next edge and Q holds its word at the one after. Port B reads the
  // other word in the same cycle and has the same latency.
  logic        launched_read,  pending_read;
  logic        launched_zeros, pending_zeros;
  logic [3:0]  launched_code,  pending_code;

  // ---------------------------------------------------------------------------
  // Longest run of passing codes, lowest on a tie
  // ---------------------------------------------------------------------------

  // The run is followed as each code's second pair of reads is compared, one
  // code every third edge, so no search over all 16 codes is left for the end.
  logic        first_good;
  logic [4:0]  run_length, best_length;
  logic [3:0]  run_low,    best_low;
  logic [4:0]  run_next;
  logic [3:0]  low_next;

  assign run_next = run_length + 1'b1;
  assign low_next = (run_length == 0) ? pending_code : run_low;

  // Midpoint rounded down. With no passing code the ladder's own midpoint is
  // taken, and CAL_FAIL reports it.
  logic [3:0] midpoint;
  assign midpoint = (best_length == 0) ? 4'd7 : best_low + 4'((best_length - 1'b1) >> 1);

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= WRITE_ONES;
      code     <= '0;
      phase    <= '0;
      drained  <= 1'b0;
      chosen   <= '0;
      cal_a    <= '0;
      cal_en   <= 1'b0;
      cal_we   <= 1'b0;
      cal_d    <= '0;
      cal_ba   <= '0;
      cal_ben  <= 1'b0;
      cal_ref  <= '0;
      ready    <= 1'b0;
      cal_fail <= 1'b0;
      launched_read  <= 1'b0;
      launched_zeros <= 1'b0;
      launched_code  <= '0;
      pending_read   <= 1'b0;
      pending_zeros  <= 1'b0;
      pending_code   <= '0;
      first_good     <= 1'b0;
      run_length     <= '0;
      run_low        <= '0;
      best_length    <= '0;
      best_low       <= '0;
    end else begin
      // compare pipeline
      pending_read  <= launched_read;
      pending_zeros <= launched_zeros;
      pending_code  <= launched_code;

      // a code passes when all four of its reads are exact
      if (pending_read && !pending_zeros) begin
        first_good <= mem_q == ONES && mem_bq == ZEROS;
      end else if (pending_read && first_good && mem_q == ZEROS && mem_bq == ONES) begin
        run_length <= run_next;
        run_low    <= low_next;
        if (run_next > best_length) begin
          best_length <= run_next;
          best_low    <= low_next;
        end
      end else if (pending_read) begin
        run_length <= '0;
      end

      launched_read <= 1'b0;
      cal_en        <= 1'b0;
      cal_we        <= 1'b0;
      cal_ben       <= 1'b0;

      case (state)
        WRITE_ONES: begin
          cal_en <= 1'b1;
          cal_we <= 1'b1;
          cal_a  <= ONES_WORD;
          cal_d  <= ONES;
          state  <= WRITE_ZEROS;
        end

        WRITE_ZEROS: begin
          cal_en <= 1'b1;
          cal_we <= 1'b1;
          cal_a  <= ZEROS_WORD;
          cal_d  <= ZEROS;
          state  <= SWEEP;
        end

        // per code: REF launch, then two cycles in which ports A and B read
        // the ones and zeros words, swapped in the second
        SWEEP: begin
          cal_d <= ZEROS;
          case (phase)
            2'd0: begin
              cal_ref <= code;
              phase   <= 2'd1;
            end
            2'd1: begin
              cal_en         <= 1'b1;
              cal_a          <= ONES_WORD;
              cal_ben        <= 1'b1;
              cal_ba         <= ZEROS_WORD;
              launched_read  <= 1'b1;
              launched_zeros <= 1'b0;
              launched_code  <= code;
              phase          <= 2'd2;
            end
            default: begin
              cal_en         <= 1'b1;
              cal_a          <= ZEROS_WORD;
              cal_ben        <= 1'b1;
              cal_ba         <= ONES_WORD;
              launched_read  <= 1'b1;
              launched_zeros <= 1'b1;
              launched_code  <= code;
              phase          <= 2'd0;
              code           <= code + 1'b1;
              if (code == 4'd15) state <= DRAIN;
            end
          endcase
        end

        // the last two reads are still in the compare pipeline
        DRAIN: begin
          drained <= 1'b1;
          if (drained) state <= SET_CODE;
        end

        SET_CODE: begin
          chosen  <= midpoint;
          cal_ref <= midpoint;
          state   <= SETTLE;
        end

        // One idle cycle after the last REF launch, so that the step to the
        // chosen code settles before the first user read.
        SETTLE: state <= RAISE;

        RAISE: begin
          ready    <= 1'b1;
          cal_fail <= best_length < MIN_WINDOW;
          state    <= DONE;
        end

        default: ;
      endcase
    end
  end

  // ---------------------------------------------------------------------------
  // Macro port
  // ---------------------------------------------------------------------------

  assign mem_a   = ready ? user_a   : cal_a;
  assign mem_en  = ready ? user_en  : cal_en;
  assign mem_we  = ready ? user_we  : cal_we;
  assign mem_d   = ready ? user_d   : cal_d;
  assign mem_ba  = ready ? user_ba  : cal_ba;
  assign mem_ben = ready ? user_ben : cal_ben;
  assign mem_ref = ready ? chosen   : cal_ref;

endmodule
