// ==============================================================================
// vref_engine.sv  vref centring from the mean '1' and '0' levels
// ==============================================================================
module vref_engine (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        abort,
  input  logic [15:0] settle_words,
  input  logic [5:0]  steps,
  input  logic [6:0]  threshold,
  input  logic        load,
  input  logic [4:0]  load_code,
  output logic [4:0]  vref,
  output logic        track,
  output logic        track_zero,
  output logic [13:0] levels,        // {zero, one}, threshold codes
  output logic        busy,
  output logic        done,
  output logic        range_error,
  output logic        timeout_error
);

  localparam int AVERAGE = 64;

  typedef enum logic [2:0] {IDLE, FIRST_SETTLE, FIRST_AVERAGE, SECOND_SETTLE, SECOND_AVERAGE, DECIDE} state_t;

  state_t             state;
  logic [15:0]        count;
  logic [12:0]        sum_one;
  logic [12:0]        sum_zero;
  logic [5:0]         iteration;
  logic               zero_first;
  logic               last_up;
  logic               measuring_zero;
  logic signed [14:0] offset;
  logic signed [14:0] last_offset;
  logic               up;
  logic               nearer_before;

  assign busy  = state != IDLE;
  assign track = busy && state != DECIDE;

  always_comb begin
    measuring_zero = 1'b0;
    if (state == FIRST_SETTLE  || state == FIRST_AVERAGE)  measuring_zero = zero_first;
    if (state == SECOND_SETTLE || state == SECOND_AVERAGE) measuring_zero = !zero_first;
  end

  assign track_zero = measuring_zero;

  // Twice the eye centre above vref in units of 1/64 threshold code. The
  // step goes by the sign alone, so the threshold DAC's scale drops out.
  assign offset = $signed({2'b00, sum_one}) + $signed({2'b00, sum_zero}) - 15'sd8192;
  assign up     = offset > 0;

  // Once the sign reverses, the code before the last step is kept if its
  // mean lay nearer to 64. A stop band of half a threshold code would leave
  // vref up to one and a half vref steps from the centre.
  assign nearer_before = (last_offset < 0 ? -last_offset : last_offset)
                       < (offset < 0 ? -offset : offset);

  // ------------------------------------------------------------------------------
  // Iterations
  // ------------------------------------------------------------------------------
  // Each iteration measures first the level that the threshold already sits
  // at, with a quarter of the settling, then the other level.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= IDLE;
      vref          <= 5'd16;
      count         <= '0;
      sum_one       <= '0;
      sum_zero      <= '0;
      iteration     <= '0;
      zero_first    <= 1'b0;
      last_up       <= 1'b0;
      last_offset   <= '0;
      levels        <= '0;
      done          <= 1'b0;
      range_error   <= 1'b0;
      timeout_error <= 1'b0;
    end else if (start) begin
      state         <= FIRST_SETTLE;
      count         <= settle_words;
      iteration     <= '0;
      zero_first    <= 1'b0;
      done          <= 1'b0;
      range_error   <= 1'b0;
      timeout_error <= 1'b0;
    end else if (abort && busy) begin
      state <= IDLE;
    end else begin
      case (state)
        IDLE: begin
          if (load) vref <= load_code;
        end

        FIRST_SETTLE, SECOND_SETTLE: begin
          if (count == '0) begin
            if (state == FIRST_SETTLE) state <= FIRST_AVERAGE;
            else                       state <= SECOND_AVERAGE;
            count <= 16'(AVERAGE - 1);
            if (measuring_zero) sum_zero <= '0;
            else                sum_one  <= '0;
          end else begin
            count <= count - 16'd1;
          end
        end

        FIRST_AVERAGE, SECOND_AVERAGE: begin
          if (measuring_zero) sum_zero <= sum_zero + 13'(threshold);
          else                sum_one  <= sum_one + 13'(threshold);
          if (count == '0) begin
            if (state == FIRST_AVERAGE) begin
              state <= SECOND_SETTLE;
              count <= settle_words;
            end else begin
              state <= DECIDE;
            end
          end else begin
            count <= count - 16'd1;
          end
        end

        DECIDE: begin
          levels      <= {sum_zero[12:6], sum_one[12:6]};
          iteration   <= iteration + 6'd1;
          last_up     <= up;
          last_offset <= offset;
          zero_first  <= !zero_first;
          count       <= {2'b00, settle_words[15:2]};
          state       <= FIRST_SETTLE;

          if (offset == '0) begin
            state <= IDLE;
            done  <= 1'b1;
          end else if (iteration != '0 && up != last_up) begin
            state <= IDLE;
            done  <= 1'b1;
            // levels still holds the code before the last step
            if (nearer_before) begin
              vref   <= last_up ? vref - 5'd1 : vref + 5'd1;
              levels <= levels;
            end
          end else if (up ? vref == 5'd31 : vref == 5'd0) begin
            state       <= IDLE;
            done        <= 1'b1;
            range_error <= 1'b1;
          end else if (iteration + 6'd1 >= steps) begin
            state         <= IDLE;
            done          <= 1'b1;
            timeout_error <= 1'b1;
          end else begin
            vref <= up ? vref + 5'd1 : vref - 5'd1;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
