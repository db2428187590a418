// ==============================================================================
// reg_block.sv  register block built from the register table
// ==============================================================================
module reg_block #(
  parameter int                           COUNT        = 1,
  parameter int                           ADDRESS_BITS = 8,
  parameter logic [COUNT*ADDRESS_BITS-1:0] ADDRESS     = '0,
  parameter logic [COUNT*16-1:0]          RESET        = '0,
  parameter logic [COUNT*16-1:0]          MASK         = '0,
  parameter logic [COUNT-1:0]             IS_RW        = '0
) (
  input  logic                    clk,
  input  logic                    rst_n,
  input  logic                    write,
  input  logic [ADDRESS_BITS-1:0] write_address,
  input  logic [15:0]             write_data,
  input  logic [ADDRESS_BITS-1:0] read_address,
  output logic [15:0]             read_data,
  input  logic [COUNT*16-1:0]     hw_value,     // ro and hw registers
  output logic [COUNT*16-1:0]     value,        // every register as read
  output logic [COUNT-1:0]        strobe        // bus write, one bit a register
);

  // ------------------------------------------------------------------------------
  // Storage
  // ------------------------------------------------------------------------------
  for (genvar i = 0; i < COUNT; i++) begin : g_register
    assign strobe[i] = write && write_address == ADDRESS[i*ADDRESS_BITS +: ADDRESS_BITS];

    if (IS_RW[i]) begin : g_rw
      logic [15:0] stored;

      always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)         stored <= RESET[i*16 +: 16];
        else if (strobe[i]) stored <= write_data & MASK[i*16 +: 16];
      end

      assign value[i*16 +: 16] = stored;
    end else begin : g_hw
      assign value[i*16 +: 16] = hw_value[i*16 +: 16] & MASK[i*16 +: 16];
    end
  end

  // ------------------------------------------------------------------------------
  // Read
  // ------------------------------------------------------------------------------
  always_comb begin
    read_data = '0;
    for (int i = 0; i < COUNT; i++)
      if (read_address == ADDRESS[i*ADDRESS_BITS +: ADDRESS_BITS]) read_data = value[i*16 +: 16];
  end

endmodule
