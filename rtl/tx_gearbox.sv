// ==============================================================================
// tx_gearbox.sv  16-bit words at 125 MHz to 8-bit words at 250 MHz
// ==============================================================================
module tx_gearbox (
  input  logic        ck125,
  input  logic        rst125_n,
  input  logic        ck250,
  input  logic        rst250_n,
  input  logic [15:0] word,
  output logic [7:0]  ser_d
);

  logic       toggle;
  logic       seen;
  logic       seen_last;
  logic       middle;
  logic [7:0] high;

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

  // low half first, bit 0 first
  always_ff @(posedge ck250 or negedge rst250_n) begin
    if (!rst250_n) begin
      ser_d <= '0;
      high  <= '0;
    end else if (middle) begin
      ser_d <= word[7:0];
      high  <= word[15:8];
    end else begin
      ser_d <= high;
    end
  end

endmodule
