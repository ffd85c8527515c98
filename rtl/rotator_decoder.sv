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

  logic [6:0]  gap;
  logic        up_same;
  logic        down_same;
  logic        up_above;
  logic        down_above;
  logic        up_below;
  logic        down_below;
  logic        go_up;
  logic        go_down;

  // Next {code, units, sa, sb} for one direction towards the target. A pair
  // changes sign only at a boundary code, where it carries no current, so
  // entering a boundary the unit moves first and the sign follows a word later,
  // and leaving it towards the other sign the sign is set first and the unit
  // moves a word later.
  function automatic logic [40:0] advance(input logic [40:0] now, input logic move_up,
                                          input logic move_down);
    logic [6:0]  at;
    logic [30:0] row;
    logic        sa;
    logic        sb;
    logic [6:0]  after;
    logic        boundary;
    logic        idle;
    logic        wanted;
    {at, row, sa, sb} = now;
    after    = move_up ? at + 7'd1 : at - 7'd1;
    boundary = at[4:0] == 5'd0;
    // sa is idle at codes 32 and 96, sb at 0 and 64
    idle     = at[5] ? sa : sb;
    wanted   = at[5] ? (after[6:5] == 2'd0 || after[6:5] == 2'd3) : !after[6];
    if (boundary && !move_up && !move_down)
      wanted = at[5] ? (at[6:5] == 2'd0 || at[6:5] == 2'd3) : !at[6];
    if (boundary && (idle != wanted || (!move_up && !move_down))) begin
      if (at[5]) sa = wanted;
      else       sb = wanted;
    end else if (move_up) begin
      // units fill from below in quadrants 0 and 2, empty from below in 1 and 3
      if (at[4:0] != 5'd31) row = {row[29:0], !at[5]};
      at = after;
    end else if (move_down) begin
      if (!boundary) row = {at[5], row[30:1]};
      at = after;
    end
    return {at, row, sa, sb};
  endfunction

  // Up and down arrive from the filter only half a word before the edge, so
  // the direction towards base, base + 1 and base - 1 is worked out from the
  // registers, and only the choice among the three is late.
  always_comb begin
    gap        = base - code;
    up_same    = gap != 7'd0 && !gap[6];
    down_same  = gap[6];
    up_above   = !gap[6] && gap != 7'd63;
    down_above = gap == 7'd63 || (gap[6] && gap != 7'd127);
    up_below   = (!gap[6] && gap > 7'd1) || gap == 7'd64;
    down_below = (gap[6] && gap != 7'd64) || gap == 7'd0;
    go_up      = up ? up_above   : (down ? up_below   : up_same);
    go_down    = up ? down_above : (down ? down_below : down_same);
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code   <= 7'd0;
      units  <= '0;
      sign_a <= 1'b1;
      sign_b <= 1'b1;
    end else begin
      {code, units, sign_a, sign_b} <= advance({code, units, sign_a, sign_b}, go_up, go_down);
    end

  assign controls = {units, code[5], sign_a, sign_b};

endmodule
