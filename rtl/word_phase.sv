// ==============================================================================
// word_phase.sv  ck250 cycle that ends a ck125 word
// ==============================================================================
module word_phase (
  input  logic ck125,
  input  logic rst125_n,
  input  logic ck250,
  input  logic rst250_n,
  output logic middle
);

  logic toggle;
  logic seen;
  logic seen_last;

  always_ff @(posedge ck125 or negedge rst125_n) begin
    if (!rst125_n) toggle <= 1'b0;
    else           toggle <= ~toggle;
  end

  // The word clock's phase is taken on the falling edge of ck250, so no flop
  // samples a signal of the other clock on the rising edge that the two share.
  always_ff @(negedge ck250 or negedge rst250_n) begin
    if (!rst250_n) begin
      seen      <= 1'b0;
      seen_last <= 1'b0;
    end else begin
      seen      <= toggle;
      seen_last <= seen;
    end
  end

  assign middle = seen ^ seen_last;

endmodule
