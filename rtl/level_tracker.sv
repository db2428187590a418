// ==============================================================================
// level_tracker.sv  error sampler threshold following a level
// ==============================================================================
module level_tracker (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              enable,
  input  logic signed [4:0] step,      // sum of s(e) over the gated samples of a word
  input  logic [7:0]        limit,
  input  logic              load,
  input  logic [6:0]        load_code,
  output logic [6:0]        code
);

  logic signed [9:0] accumulator;
  logic signed [9:0] sum;
  logic signed [9:0] bound;

  assign bound = (limit == 8'd0) ? 10'sd1 : $signed({2'b00, limit});
  assign sum   = accumulator + 10'(step);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code        <= 7'd64;
      accumulator <= '0;
    end else if (load) begin
      code        <= load_code;
      accumulator <= '0;
    end else if (enable) begin
      if (sum >= bound) begin
        accumulator <= '0;
        if (code != 7'd127) code <= code + 7'd1;
      end else if (sum <= -bound) begin
        accumulator <= '0;
        if (code != 7'd0) code <= code - 7'd1;
      end else begin
        accumulator <= sum;
      end
    end
  end

endmodule
