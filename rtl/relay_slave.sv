// ==============================================================================
// relay_slave.sv  TX end of the relay
// ==============================================================================
module relay_slave (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        req,
  input  logic [15:0] command,
  output logic        ack,
  output logic [15:0] reply,
  output logic        write,
  output logic [3:0]  write_address,
  output logic [10:0] write_data,
  output logic [3:0]  read_address,
  input  logic [15:0] read_data
);

  logic req_sync;
  logic req_seen;
  logic arrived;
  logic answer;

  // The command {write, address, data} is held before req toggles and is
  // read only after the toggle has passed two flops, so no path depends on
  // the phase between the two word clocks. The reply works the same way.
  sync_2ff u_req_sync (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (req),
    .q     (req_sync)
  );

  assign arrived       = req_sync != req_seen;
  assign write         = arrived && command[15];
  assign write_address = command[14:11];
  assign write_data    = command[10:0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      req_seen     <= 1'b0;
      read_address <= '0;
      answer       <= 1'b0;
      ack          <= 1'b0;
      reply        <= '0;
    end else begin
      answer <= arrived;
      if (arrived) begin
        req_seen     <= req_sync;
        read_address <= command[14:11];
      end
      if (answer) begin
        reply <= read_data;
        ack   <= ~ack;
      end
    end
  end

endmodule
