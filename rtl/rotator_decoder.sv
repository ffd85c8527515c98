// ============================================================================
// rotator_decoder.sv : phase code to rotator controls, one unit a word
// ============================================================================

module rotator_decoder (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [6:0]  base,
  input  logic        up,
  input  logic        down,
  output logic [6:0]  code,
  output logic [33:0] controls
);

  logic [30:0] units;
  logic        sign_a;
  logic        sign_b;

  logic [40:0] state;
  logic [40:0] next_same;
  logic [40:0] next_up;
  logic [40:0] next_down;
  logic [40:0] next;

  // Next {code, units, sa, sb} for one target code. A pair changes sign only
  // at a boundary code, where it carries no current, so entering a boundary
  // the unit moves first and the sign follows a word later, and leaving it
  // towards the other sign the sign is set first and the unit moves a word later.
  function automatic logic [40:0] advance(input logic [40:0] now, input logic [6:0] target);
    logic [6:0]  at;
    logic [30:0] row;
    logic        sa;
    logic        sb;
    logic [6:0]  gap;
    logic        go_up;
    logic        go_down;
    logic [6:0]  after;
    logic        boundary;
    logic        idle;
    logic        wanted;
    {at, row, sa, sb} = now;
    gap      = target - at;
    go_up    = gap != 7'd0 && !gap[6];
    go_down  = gap[6];
    after    = go_up ? at + 7'd1 : at - 7'd1;
    boundary = at[4:0] == 5'd0;
    // sa is idle at codes 32 and 96, sb at 0 and 64
    idle     = at[5] ? sa : sb;
    wanted   = at[5] ? (after[6:5] == 2'd0 || after[6:5] == 2'd3) : !after[6];
    if (boundary && !go_up && !go_down)
      wanted = at[5] ? (at[6:5] == 2'd0 || at[6:5] == 2'd3) : !at[6];
    if (boundary && (idle != wanted || (!go_up && !go_down))) begin
      if (at[5]) sa = wanted;
      else       sb = wanted;
    end else if (go_up) begin
      // units fill from below in quadrants 0 and 2, empty from below in 1 and 3
      if (at[4:0] != 5'd31) row = {row[29:0], !at[5]};
      at = after;
    end else if (go_down) begin
      if (!boundary) row = {at[5], row[30:1]};
      at = after;
    end
    return {at, row, sa, sb};
  endfunction

  // All three targets are worked out from the registers, because up and down
  // arrive from the filter only half a word before the edge.
  always_comb begin
    state     = {code, units, sign_a, sign_b};
    next_same = advance(state, base);
    next_up   = advance(state, base + 7'd1);
    next_down = advance(state, base - 7'd1);
    next      = up ? next_up : (down ? next_down : next_same);
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code   <= 7'd0;
      units  <= '0;
      sign_a <= 1'b1;
      sign_b <= 1'b1;
    end else begin
      {code, units, sign_a, sign_b} <= next;
    end

  assign controls = {units, code[5], sign_a, sign_b};

endmodule
