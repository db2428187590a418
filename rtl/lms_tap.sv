// ==============================================================================
// lms_tap.sv  sign-sign LMS tap with most-frequent-value freeze
// ==============================================================================
module lms_tap #(
  parameter int         DEPTH = 16,
  parameter int         PIN   = 8,       // updates in a row against an end code
  parameter int         CLIP  = 0,       // distance from an end code after clip
  parameter logic [5:0] RESET = 6'd32
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              clear,     // new pass: accumulator and history from the code
  input  logic              enable,
  input  logic signed [4:0] step,      // sum of s(e) s(x) over the word
  input  logic [9:0]        limit,
  input  logic              freeze,    // code to its most frequent value
  input  logic              clip,      // code out to CLIP from its nearer end
  input  logic              load,
  input  logic [5:0]        load_code,
  output logic [5:0]        code,
  output logic              busy,
  output logic              pinned     // held at an end code by its own updates
);

  logic signed [11:0] accumulator;
  logic signed [11:0] sum;
  logic signed [11:0] bound;
  logic [5:0]         history [DEPTH];
  logic               update;
  logic [5:0]         next_code;
  logic [4:0]         entry;
  logic [4:0]         equal_count;
  logic [4:0]         best_count;
  logic [5:0]         best_code;
  logic [4:0]         filled;
  logic [3:0]         entry_low;
  logic [5:0]         candidate;
  logic               against_end;
  logic [3:0]         against_count;

  assign bound = (limit == 10'd0) ? 12'sd1 : $signed({2'b00, limit});
  assign sum   = accumulator + 12'(step);

  always_comb begin
    update      = 1'b0;
    against_end = 1'b0;
    next_code   = code;
    if (sum >= bound) begin
      update = 1'b1;
      if (code != 6'd63) next_code   = code + 6'd1;
      else               against_end = 1'b1;
    end else if (sum <= -bound) begin
      update = 1'b1;
      if (code != 6'd0) next_code   = code - 6'd1;
      else              against_end = 1'b1;
    end
  end

  assign pinned = against_count == 4'(PIN);

  // ------------------------------------------------------------------------------
  // Adaptation
  // ------------------------------------------------------------------------------
  // Every accumulator crossing enters the history, also one that saturates,
  // so a code held at an end code wins the freeze. A pass starts with an
  // empty history, so codes from before it take no part.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code          <= RESET;
      accumulator   <= '0;
      filled        <= '0;
      against_count <= '0;
      for (int i = 0; i < DEPTH; i++) history[i] <= RESET;
    end else if (load) begin
      code <= load_code;
    end else if (clip) begin
      if (code < 6'(CLIP))           code <= 6'(CLIP);
      else if (code > 6'(63 - CLIP)) code <= 6'(63 - CLIP);
    end else if (clear) begin
      accumulator   <= '0;
      filled        <= '0;
      against_count <= '0;
    end else if (busy) begin
      if (entry == 5'(DEPTH) && filled != '0) code <= best_code;
    end else if (enable) begin
      if (update) begin
        accumulator <= '0;
        code        <= next_code;
        history[0]  <= next_code;
        for (int i = 1; i < DEPTH; i++) history[i] <= history[i - 1];
        if (filled != 5'(DEPTH)) filled <= filled + 5'd1;
        if (!against_end)         against_count <= '0;
        else if (!pinned)         against_count <= against_count + 4'd1;
      end else begin
        accumulator <= sum;
      end
    end
  end

  // ------------------------------------------------------------------------------
  // Freeze
  // ------------------------------------------------------------------------------
  // One history entry is counted each cycle, newest first, and a tie keeps
  // the newer value.
  assign entry_low = entry[3:0];
  assign candidate = history[entry_low];

  always_comb begin
    equal_count = '0;
    for (int i = 0; i < DEPTH; i++)
      if (5'(i) < filled && history[i] == candidate) equal_count = equal_count + 5'd1;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy       <= 1'b0;
      entry      <= '0;
      best_count <= '0;
      best_code  <= RESET;
    end else if (freeze && !busy) begin
      busy       <= 1'b1;
      entry      <= '0;
      best_count <= '0;
    end else if (busy) begin
      if (entry == 5'(DEPTH)) begin
        busy <= 1'b0;
      end else begin
        entry <= entry + 5'd1;
        if (entry < filled && equal_count > best_count) begin
          best_count <= equal_count;
          best_code  <= candidate;
        end
      end
    end
  end

endmodule
