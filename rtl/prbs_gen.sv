// ==============================================================================
// prbs_gen.sv  PRBS7, 9, 11 and 15 word generator
// ==============================================================================
module prbs_gen
  import biaxo_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic [1:0]  order,
  input  logic        quiet,
  input  logic        zeros,
  input  logic        ones,
  input  logic [14:0] seed,
  input  logic        restart,
  output logic [15:0] word
);

  logic [14:0] state;
  logic [30:0] run;
  logic [14:0] start;

  always_comb begin
    case (order)
      2'd0:    begin run = prbs_run(state, 7, 6);   start = prbs_seed(seed, 7);  end
      2'd1:    begin run = prbs_run(state, 9, 5);   start = prbs_seed(seed, 9);  end
      2'd2:    begin run = prbs_run(state, 11, 9);  start = prbs_seed(seed, 11); end
      default: begin run = prbs_run(state, 15, 14); start = prbs_seed(seed, 15); end
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= prbs_seed(15'h7fff, 7);
      word  <= '0;
    end else if (restart) begin
      state <= start;
      word  <= '1;
    end else begin
      state <= run[16 +: 15];
      // the engines' ones first, then the line held at its level, then QUIET
      if (ones)       word <= '1;
      else if (zeros) word <= '0;
      else if (quiet) word <= '1;
      else            word <= run[15:0];
    end
  end

endmodule
