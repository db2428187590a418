// ==============================================================================
// biaxo_pkg.sv  PRBS recurrences and training sequence offsets
// ==============================================================================
package biaxo_pkg;

  // ------------------------------------------------------------------------------
  // Sequences
  // ------------------------------------------------------------------------------
  // Orders as coded in the pattern registers: 0 PRBS7, 1 PRBS9, 2 PRBS11, 3 PRBS15
  localparam int PRBS15_PERIOD = 32767;
  localparam int OFFSET_A      = 10922;
  localparam int OFFSET_B      = 21845;

  function automatic int prbs_order(input logic [1:0] select);
    case (select)
      2'd0:    return 7;
      2'd1:    return 9;
      2'd2:    return 11;
      default: return 15;
    endcase
  endfunction

  function automatic int prbs_tap(input logic [1:0] select);
    case (select)
      2'd0:    return 6;
      2'd1:    return 5;
      2'd2:    return 9;
      default: return 14;
    endcase
  endfunction

  // Fibonacci register for x^order + x^tap + 1 holding the next bits to be
  // sent, state[i] = bit k + i. Returns bits k to k + 30, so [15:0] is one
  // word and [16 +: order] the state for the next word.
  function automatic logic [30:0] prbs_run(input logic [14:0] state, input int order, input int tap);
    logic [30:0] bits;
    bits = '0;
    for (int i = 0; i < 31; i++) begin
      if (i < order) bits[i] = state[i];
      else           bits[i] = bits[i - order] ^ bits[i - tap];
    end
    return bits;
  endfunction

  // State of `order` bits from a seed written MSB first, as the first bits sent
  function automatic logic [14:0] prbs_seed(input logic [14:0] seed, input int order);
    logic [14:0] state;
    state = '0;
    for (int i = 0; i < 15; i++)
      if (i < order) state[i] = seed[order - 1 - i];
    if (state == '0)
      for (int i = 0; i < 15; i++)
        if (i < order) state[i] = 1'b1;
    return state;
  endfunction

  // ------------------------------------------------------------------------------
  // Jump-ahead of PRBS15
  // ------------------------------------------------------------------------------
  // Row j (bits [15 j +: 15]) holds the coefficients of bit k + steps + j over
  // the state at bit k, so the state `steps` bits ahead is a fixed GF(2) map.
  // The map is raised to its power by squaring, to keep the loops short.
  function automatic logic [224:0] gf2_multiply(input logic [224:0] a, input logic [224:0] b);
    logic [224:0] rows;
    for (int j = 0; j < 15; j++) begin
      rows[j * 15 +: 15] = '0;
      for (int i = 0; i < 15; i++)
        if (b[j * 15 + i]) rows[j * 15 +: 15] = rows[j * 15 +: 15] ^ a[i * 15 +: 15];
    end
    return rows;
  endfunction

  function automatic logic [224:0] prbs15_jump(input int steps);
    logic [224:0] power;
    logic [224:0] rows;
    for (int i = 0; i < 15; i++) begin
      rows[i * 15 +: 15]  = 15'(1) << i;
      power[i * 15 +: 15] = (i < 14) ? 15'(1) << (i + 1) : 15'b11;
    end
    for (int position = 0; position < 16; position++) begin
      if (((steps >> position) & 1) != 0) rows = gf2_multiply(power, rows);
      power = gf2_multiply(power, power);
    end
    return rows;
  endfunction

  localparam logic [224:0] JUMP_A = prbs15_jump(OFFSET_A);
  localparam logic [224:0] JUMP_B = prbs15_jump(OFFSET_B);

  function automatic logic [14:0] gf2_apply(input logic [224:0] rows, input logic [14:0] state);
    logic [14:0] result;
    for (int j = 0; j < 15; j++) result[j] = ^(rows[j * 15 +: 15] & state);
    return result;
  endfunction

  function automatic logic [4:0] popcount16(input logic [15:0] bits);
    logic [4:0] count;
    count = '0;
    for (int i = 0; i < 16; i++) count = count + 5'(bits[i]);
    return count;
  endfunction

endpackage
