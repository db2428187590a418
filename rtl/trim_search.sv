// ==============================================================================
// trim_search.sv  step a trim from mid code until its decision toggles
// ==============================================================================
module trim_search #(
  parameter int          WIDTH = 6,
  parameter logic [WIDTH-1:0] START = WIDTH'(1 << (WIDTH - 1))
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             start,
  input  logic             abort,
  input  logic             rising,      // a larger code moves the decision towards 1
  input  logic [7:0]       settle,      // cycles after each code change
  input  logic [3:0]       votes,       // cycles of decisions in one vote
  input  logic [15:0]      timeout,     // cycles
  input  logic [3:0]       ones,        // decisions at 1 this cycle
  input  logic [3:0]       total,       // decisions this cycle
  input  logic             load,
  input  logic [WIDTH-1:0] load_code,
  output logic [WIDTH-1:0] code,
  output logic             busy,
  output logic             done,
  output logic             range_error,
  output logic             timeout_error
);

  localparam logic [WIDTH-1:0] TOP = '1;

  typedef enum logic [1:0] {IDLE, SETTLE, SAMPLE, DECIDE} state_t;

  state_t      state;
  logic [7:0]  wait_count;
  logic [3:0]  vote_count;
  logic [7:0]  ones_sum;
  logic [7:0]  total_sum;
  logic [15:0] timer;
  logic        first;
  logic        first_decision;
  logic        decision;
  logic        up;

  assign decision = {ones_sum, 1'b0} > {1'b0, total_sum};
  assign up       = (first ? decision : first_decision) ^ rising;
  assign busy     = state != IDLE;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= IDLE;
      code           <= START;
      wait_count     <= '0;
      vote_count     <= '0;
      ones_sum       <= '0;
      total_sum      <= '0;
      timer          <= '0;
      first          <= 1'b0;
      first_decision <= 1'b0;
      done           <= 1'b0;
      range_error    <= 1'b0;
      timeout_error  <= 1'b0;
    end else if (start) begin
      state         <= SETTLE;
      code          <= START;
      wait_count    <= settle;
      timer         <= '0;
      first         <= 1'b1;
      done          <= 1'b0;
      range_error   <= 1'b0;
      timeout_error <= 1'b0;
    end else if (abort && busy) begin
      state <= IDLE;
    end else if (busy && timer == timeout) begin
      state         <= IDLE;
      done          <= 1'b1;
      timeout_error <= 1'b1;
    end else begin
      if (busy) timer <= timer + 16'd1;

      case (state)
        IDLE: begin
          if (load) code <= load_code;
        end

        SETTLE: begin
          ones_sum   <= '0;
          total_sum  <= '0;
          vote_count <= (votes == 4'd0) ? 4'd1 : votes;
          if (wait_count == 8'd0) state <= SAMPLE;
          else                    wait_count <= wait_count - 8'd1;
        end

        SAMPLE: begin
          ones_sum   <= ones_sum + 8'(ones);
          total_sum  <= total_sum + 8'(total);
          vote_count <= vote_count - 4'd1;
          if (vote_count == 4'd1) state <= DECIDE;
        end

        DECIDE: begin
          first      <= 1'b0;
          wait_count <= settle;
          if (first) first_decision <= decision;

          if (!first && decision != first_decision) begin
            state <= IDLE;
            done  <= 1'b1;
          end else if (up && code == TOP) begin
            state       <= IDLE;
            done        <= 1'b1;
            range_error <= 1'b1;
          end else if (!up && code == '0) begin
            state       <= IDLE;
            done        <= 1'b1;
            range_error <= 1'b1;
          end else begin
            state <= SETTLE;
            code  <= up ? code + 1'b1 : code - 1'b1;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
