// ============================================================================
// apaeyetrack_pkg.sv : training modes, framing words and PRBS7 helpers
// ============================================================================

package apaeyetrack_pkg;

  localparam int BITS = 16;

  // ---------------------------------------------------------------------------
  // Training modes
  // ---------------------------------------------------------------------------
  // Gray-coded in the order the sequencer enters them, so each step forward
  // moves one wire of the synchronised mode bus. A restart, or train_enable
  // cleared, goes back to reset from any mode and moves up to three wires at
  // once (tracking 111 to reset 000), so a bit may read one torn mode for one
  // clock. That is safe because a torn read lasts one clock and is followed by
  // at least 64 words of reset, which clears every loop, code and rotation
  // that the torn mode could have moved. Codes that are no mode read as reset.
  localparam logic [2:0] MODE_RESET  = 3'b000;
  localparam logic [2:0] MODE_ACQ    = 3'b001;
  localparam logic [2:0] MODE_SEARCH = 3'b011;
  localparam logic [2:0] MODE_CENTRE = 3'b010;
  localparam logic [2:0] MODE_ALIGN  = 3'b110;
  localparam logic [2:0] MODE_TRACK  = 3'b111;

  // ---------------------------------------------------------------------------
  // Framing words, bit 0 earliest
  // ---------------------------------------------------------------------------
  localparam logic [15:0] MARKER = 16'h00FF;
  localparam logic [15:0] FRAME  = 16'hFF00;

  // ---------------------------------------------------------------------------
  // PRBS7, x^7 + x^6 + 1, new bit shifted in at the bottom and sent
  // ---------------------------------------------------------------------------
  function automatic logic [15:0] prbs7_word(input logic [6:0] state);
    logic [6:0] s;
    logic       next;
    s = state;
    for (int i = 0; i < 16; i++) begin
      next = s[6] ^ s[5];
      prbs7_word[i] = next;
      s = {s[5:0], next};
    end
  endfunction

  function automatic logic [6:0] prbs7_advance(input logic [6:0] state);
    logic [6:0] s;
    s = state;
    for (int i = 0; i < 16; i++) s = {s[5:0], s[6] ^ s[5]};
    return s;
  endfunction

  // ---------------------------------------------------------------------------
  // Gray codes of the values read across clock domains
  // ---------------------------------------------------------------------------
  function automatic logic [6:0] to_gray(input logic [6:0] value);
    return value ^ (value >> 1);
  endfunction

  function automatic logic [6:0] from_gray(input logic [6:0] gray);
    logic [6:0] value;
    value[6] = gray[6];
    for (int i = 5; i >= 0; i--) value[i] = value[i+1] ^ gray[i];
    return value;
  endfunction

endpackage
