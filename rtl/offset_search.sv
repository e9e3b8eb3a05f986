// Start-up offset search

module offset_search (
  input  logic       clk, rst_n, cal, bias_ok, cmp,
  input  logic [4:0] code_pin,
  output logic [4:0] code,
  output logic       done, zero, sense, int_rst, half, strobe
);

  typedef enum logic [2:0] {
    ARM, WAIT_BIAS, SETTLE, RESET_STEP, INTEGRATE_FIRST, INTEGRATE_SECOND, FINISHED, HALTED
  } state_type;

  state_type  state, state_next;
  logic [3:0] count, count_next;
  logic [2:0] bit_index, bit_index_next;
  logic [4:0] sar, sar_next;
  logic       cal_meta, cal_sync, bias_meta, bias_sync;
  logic       searching, searching_next, integrating_next;
  logic       zero_q, sense_q, int_rst_q, half_q, done_q, decide_q, strobe_q;

  // Synchronise the mode pin and the bias detector
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cal_meta  <= 1'b0;
      cal_sync  <= 1'b0;
      bias_meta <= 1'b0;
      bias_sync <= 1'b0;
    end else begin
      cal_meta  <= cal;
      cal_sync  <= cal_meta;
      bias_meta <= bias_ok;
      bias_sync <= bias_meta;
    end

  // Decode the states that drive the analog side
  assign searching = state == SETTLE || state == RESET_STEP
                  || state == INTEGRATE_FIRST || state == INTEGRATE_SECOND;
  assign searching_next = state_next == SETTLE || state_next == RESET_STEP
                       || state_next == INTEGRATE_FIRST || state_next == INTEGRATE_SECOND;
  assign integrating_next = state_next == INTEGRATE_FIRST || state_next == INTEGRATE_SECOND;

  // Next state
  always_comb begin
    state_next     = state;
    count_next     = count;
    bit_index_next = bit_index;
    sar_next       = sar;

    case (state)
      // Read the mode pin once, when its synchroniser holds the level after reset
      ARM:
        if (count == 4'd2) begin
          count_next = 4'd0;
          if (cal_sync) state_next = WAIT_BIAS;
          else          state_next = HALTED;
        end else begin
          count_next = count + 4'd1;
        end

      WAIT_BIAS:
        if (bias_sync) state_next = SETTLE;

      SETTLE:
        if (count == 4'd15) begin
          count_next     = 4'd0;
          bit_index_next = 3'd4;
          state_next     = RESET_STEP;
        end else begin
          count_next = count + 4'd1;
        end

      RESET_STEP:
        state_next = INTEGRATE_FIRST;

      INTEGRATE_FIRST:
        state_next = INTEGRATE_SECOND;

      // Keep the trial bit when si stayed below the reference
      INTEGRATE_SECOND: begin
        sar_next[bit_index] = cmp;
        if (bit_index == 3'd0) begin
          state_next = FINISHED;
        end else begin
          bit_index_next             = bit_index - 3'd1;
          sar_next[bit_index - 3'd1] = 1'b1;
          state_next                 = RESET_STEP;
        end
      end

      FINISHED, HALTED: ;
    endcase

    // Restart the search when the bias drops before it ends
    if (!bias_sync && searching) begin
      state_next     = WAIT_BIAS;
      count_next     = 4'd0;
      bit_index_next = 3'd4;
      sar_next       = 5'd16;
    end

    // Abort for good when the mode pin falls, so that a later rise starts nothing
    if (!cal_sync && state != ARM && state != FINISHED) begin
      state_next = HALTED;
      sar_next   = 5'd16;
    end
  end

  // Registers and registered controls
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state     <= ARM;
      count     <= 4'd0;
      bit_index <= 3'd4;
      sar       <= 5'd16;
      zero_q    <= 1'b0;
      sense_q   <= 1'b0;
      int_rst_q <= 1'b1;
      half_q    <= 1'b0;
      done_q    <= 1'b0;
      decide_q  <= 1'b0;
    end else begin
      state     <= state_next;
      count     <= count_next;
      bit_index <= bit_index_next;
      sar       <= sar_next;
      zero_q    <= searching_next;
      sense_q   <= searching_next;
      half_q    <= searching_next;
      int_rst_q <= !integrating_next;
      done_q    <= state_next == FINISHED;
      decide_q  <= state_next == INTEGRATE_SECOND;
    end

  // Raise the strobe half a cycle into the second integrating cycle
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) strobe_q <= 1'b0;
    else        strobe_q <= decide_q;

  // Outputs
  // The mode pin acts without the clock, so the static mode needs none. The
  // strobe falls with decide_q at the rising edge that reads cmp.
  assign code    = cal ? sar : code_pin;
  assign done    = !cal || done_q;
  assign zero    = cal && zero_q;
  assign sense   = cal && sense_q;
  assign half    = cal && half_q;
  assign int_rst = !cal || int_rst_q;
  assign strobe  = cal && decide_q && strobe_q;

endmodule
