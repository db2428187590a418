// ==============================================================================
// relay_master.sv  RX end of the relay
// ==============================================================================
module relay_master #(
  parameter logic [15:0] SYNC_MASK = 16'h0000,   // kept equal to their shadow
  parameter logic [15:0] POLL_MASK = 16'h0000,   // read when nothing else is due
  parameter int          PATIENCE  = 1023,       // cycles before a missing reply is flagged
  parameter logic [255:0] MIRROR_RESET = '0
) (
  input  logic          clk,
  input  logic          rst_n,
  output logic          req,
  output logic [15:0]   command,
  input  logic          ack,
  input  logic [15:0]   reply,
  input  logic [175:0]  shadow,        // 11 bits an address
  input  logic [15:0]   request,       // one-off write of request_data
  input  logic [175:0]  request_data,
  output logic [255:0]  mirror,        // last reply from each address
  output logic          replied,
  output logic [3:0]    replied_address,
  output logic          synced,
  output logic          timeout_error
);

  typedef enum logic {IDLE, WAIT} state_t;

  state_t      state;
  logic        ack_sync;
  logic        ack_seen;
  logic [15:0] pending;
  logic [10:0] pending_data [16];
  logic [15:0] valid;
  logic [10:0] sent [16];
  logic [15:0] due;
  logic [3:0]  poll_last;
  logic        choose;
  logic        choose_write;
  logic [3:0]  choose_address;
  logic [10:0] choose_data;
  logic [3:0]  current;
  logic        current_write;
  logic [10:0] current_data;
  logic [10:0] timer;

  sync_2ff u_ack_sync (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (ack),
    .q     (ack_sync)
  );

  // ------------------------------------------------------------------------------
  // Next transfer
  // ------------------------------------------------------------------------------
  always_comb begin
    for (int a = 0; a < 16; a++)
      due[a] = SYNC_MASK[a] && (!valid[a] || sent[a] != shadow[a*11 +: 11]);
  end

  // requests first, then shadows, then polls in turn
  always_comb begin
    choose         = 1'b0;
    choose_write   = 1'b0;
    choose_address = '0;
    choose_data    = '0;
    for (int a = 15; a >= 0; a--) begin
      if (due[a]) begin
        choose         = 1'b1;
        choose_write   = 1'b1;
        choose_address = 4'(a);
        choose_data    = shadow[a*11 +: 11];
      end
    end
    for (int a = 15; a >= 0; a--) begin
      if (pending[a]) begin
        choose         = 1'b1;
        choose_write   = 1'b1;
        choose_address = 4'(a);
        choose_data    = pending_data[a];
      end
    end
    if (!choose) begin
      for (int step = 16; step >= 1; step--) begin
        if (POLL_MASK[4'(poll_last + 4'(step))]) begin
          choose         = 1'b1;
          choose_address = 4'(poll_last + 4'(step));
        end
      end
    end
  end

  assign synced = state == IDLE && due == '0 && pending == '0;

  // ------------------------------------------------------------------------------
  // Transfers
  // ------------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= IDLE;
      req             <= 1'b0;
      command         <= '0;
      ack_seen        <= 1'b0;
      pending         <= '0;
      valid           <= '0;
      poll_last       <= '0;
      current         <= '0;
      current_write   <= 1'b0;
      current_data    <= '0;
      mirror          <= MIRROR_RESET;
      replied         <= 1'b0;
      replied_address <= '0;
      timer           <= '0;
      timeout_error   <= 1'b0;
      for (int a = 0; a < 16; a++) begin
        pending_data[a] <= '0;
        sent[a]         <= '0;
      end
    end else begin
      replied <= 1'b0;

      for (int a = 0; a < 16; a++) begin
        if (request[a]) begin
          pending[a]      <= 1'b1;
          pending_data[a] <= request_data[a*11 +: 11];
        end
      end

      case (state)
        IDLE: begin
          timer <= '0;
          if (choose) begin
            state         <= WAIT;
            req           <= ~req;
            command       <= {choose_write, choose_address, choose_data};
            current       <= choose_address;
            current_write <= choose_write;
            current_data  <= choose_data;
            if (!choose_write) poll_last <= choose_address;
            if (choose_write && pending[choose_address] && !request[choose_address])
              pending[choose_address] <= 1'b0;
          end
        end

        WAIT: begin
          if (ack_sync != ack_seen) begin
            state                     <= IDLE;
            ack_seen                  <= ack_sync;
            mirror[current*16 +: 16]  <= reply;
            replied                   <= 1'b1;
            replied_address           <= current;
            if (current_write && SYNC_MASK[current]) begin
              sent[current]  <= current_data;
              valid[current] <= 1'b1;
            end
          end else if (timer == 11'(PATIENCE)) begin
            timeout_error <= 1'b1;
          end else begin
            timer <= timer + 11'd1;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
