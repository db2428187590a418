// ==============================================================================
// duty_search.sv  chopped duty search, straight then swapped detector
// ==============================================================================
module duty_search #(
  parameter int WIDTH = 6
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             start,
  input  logic             abort,
  input  logic [7:0]       settle,        // cycles after each code or swap change
  input  logic [3:0]       votes,
  input  logic [15:0]      timeout,       // cycles, each search
  input  logic             q,             // detector decision, synchronised
  input  logic             load,
  input  logic [WIDTH-1:0] load_code,
  output logic [WIDTH-1:0] code,
  output logic             swap,
  output logic [WIDTH-1:0] straight_code,
  output logic             straight_range,
  output logic             straight_timeout,
  output logic [WIDTH-1:0] swapped_code,
  output logic             swapped_range,
  output logic             swapped_timeout,
  output logic             busy,
  output logic             range_error,
  output logic             timeout_error
);

  typedef enum logic [1:0] {IDLE, STRAIGHT, SWAPPED} phase_t;

  phase_t           phase;
  logic [WIDTH-1:0] kept;
  logic [WIDTH-1:0] search_code;
  logic             search_start;
  logic             search_busy;
  logic             search_range;
  logic             search_timeout;
  logic [WIDTH:0]   sum;

  // A larger code lengthens the duty. With swap low q is 1 above half the
  // period, with swap high below it, so the swapped search runs the other way.
  trim_search #(
    .WIDTH (WIDTH)
  ) u_search (
    .clk           (clk),
    .rst_n         (rst_n),
    .start         (search_start),
    .abort         (abort),
    .rising        (!swap),
    .settle        (settle),
    .votes         (votes),
    .timeout       (timeout),
    .ones          ({3'd0, q}),
    .total         (4'd1),
    .load          (1'b0),
    .load_code     ('0),
    .code          (search_code),
    .busy          (search_busy),
    .done          (),
    .range_error   (search_range),
    .timeout_error (search_timeout)
  );

  // The swapped search starts on the edge that ends the straight one, and
  // swap changes with its code, so its first settle wait covers both.
  assign search_start = start || (phase == STRAIGHT && !search_busy && !abort);
  assign sum          = {1'b0, straight_code} + {1'b0, search_code} + 1'b1;
  assign busy         = phase != IDLE;
  assign code         = busy ? search_code : kept;
  assign range_error  = straight_range || swapped_range;
  assign timeout_error = straight_timeout || swapped_timeout;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase            <= IDLE;
      kept             <= WIDTH'(1 << (WIDTH - 1));
      swap             <= 1'b0;
      straight_code    <= '0;
      straight_range   <= 1'b0;
      straight_timeout <= 1'b0;
      swapped_code     <= '0;
      swapped_range    <= 1'b0;
      swapped_timeout  <= 1'b0;
    end else if (start) begin
      phase            <= STRAIGHT;
      swap             <= 1'b0;
      straight_range   <= 1'b0;
      straight_timeout <= 1'b0;
      swapped_range    <= 1'b0;
      swapped_timeout  <= 1'b0;
    end else if (abort && busy) begin
      // kept still holds the code from before the step
      phase <= IDLE;
      swap  <= 1'b0;
    end else begin
      case (phase)
        IDLE: if (load) kept <= load_code;

        STRAIGHT: if (!search_busy) begin
          straight_code    <= search_code;
          straight_range   <= search_range;
          straight_timeout <= search_timeout;
          swap             <= 1'b1;
          phase            <= SWAPPED;
        end

        // rounded mean, also where a search ended at an end code or timed out
        SWAPPED: if (!search_busy) begin
          swapped_code    <= search_code;
          swapped_range   <= search_range;
          swapped_timeout <= search_timeout;
          kept            <= sum[WIDTH:1];
          swap            <= 1'b0;
          phase           <= IDLE;
        end

        default: phase <= IDLE;
      endcase
    end
  end

endmodule
