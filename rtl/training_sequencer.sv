// ============================================================================
// training_sequencer.sv : group training states, time-outs and bit flags
// ============================================================================

module training_sequencer (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        train_enable,
  input  logic        restart,
  input  logic [12:0] timeout_acq,
  input  logic [12:0] timeout_search,
  input  logic [12:0] timeout_centre,
  input  logic [12:0] timeout_align,
  input  logic [15:0] acq_locked,
  input  logic [15:0] search_done,
  input  logic [15:0] centred,
  input  logic [15:0] marker_found,
  input  logic [15:0] narrow,
  input  logic [15:0] showing_frame,
  input  logic        aligned,
  input  logic [15:0] missed,
  output logic [2:0]  mode,
  output logic [2:0]  state,
  output logic        frame_wait,
  output logic        train_marker,
  output logic [15:0] flags,
  output logic        train_done,
  output logic        train_fail
);

  import apaeyetrack_pkg::*;

  localparam logic [2:0] S_RESET  = 3'd0;
  localparam logic [2:0] S_ACQ    = 3'd1;
  localparam logic [2:0] S_SEARCH = 3'd2;
  localparam logic [2:0] S_CENTRE = 3'd3;
  localparam logic [2:0] S_MARKER = 3'd4;
  localparam logic [2:0] S_FRAME  = 3'd5;
  localparam logic [2:0] S_TRACK  = 3'd6;

  logic [12:0] timer;
  logic [15:0] included;
  logic [15:0] waiting;
  logic [12:0] limit;
  logic        timed_out;
  logic        all_done;
  logic        watch_width;

  // bits still waiting in this state
  always_comb begin
    included = ~flags;
    case (state)
      S_ACQ:    begin waiting = included & ~acq_locked;    limit = timeout_acq;    end
      S_SEARCH: begin waiting = included & ~search_done;   limit = timeout_search; end
      S_CENTRE: begin waiting = included & ~centred;       limit = timeout_centre; end
      S_MARKER: begin waiting = included & ~marker_found;  limit = timeout_align;  end
      S_FRAME:  begin waiting = included & ~showing_frame; limit = timeout_align;  end
      default:  begin waiting = '0;                        limit = '1;             end
    endcase
    all_done    = waiting == '0;
    timed_out   = timer >= limit;
    watch_width = state == S_CENTRE || state == S_MARKER || state == S_FRAME || state == S_TRACK;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= S_RESET;
      timer <= '0;
      flags <= '0;
    end else if (restart || !train_enable) begin  // a cleared enable holds a restart
      state <= S_RESET;
      timer <= '0;
      flags <= '0;
    end else begin
      if (timer != '1) timer <= timer + 13'd1;
      if (watch_width) flags <= flags | narrow;
      case (state)
        S_RESET:
          if (timer >= 13'd63) begin
            state <= S_ACQ;
            timer <= '0;
          end
        // A time-out flags the bits still waiting. The frame wait counts its
        // own time-out from its start, so a bit that misses the marker costs
        // only its own flag and not the frame wait of the others.
        S_ACQ, S_SEARCH, S_CENTRE, S_MARKER:
          if (all_done || timed_out) begin
            state <= state + 3'd1;
            timer <= '0;
            flags <= flags | waiting | (watch_width ? narrow : '0);
          end
        // Tracking starts only with the included bits aligned. Bits that miss
        // the frame word by two group words come flagged from the alignment.
        S_FRAME:
          if (aligned || included == '0) begin
            state <= S_TRACK;
          end else if (missed != '0) begin
            flags <= flags | missed | narrow;
          end else if (timed_out && (included & showing_frame) == '0) begin
            flags <= flags | waiting | narrow;
          end
        default: ;
      endcase
    end

  // The mode crosses into the 16 bits' clock domains, so it leaves from a
  // register a word after the state: a decode of the binary state could
  // pass through the reset code on a step such as 001 to 010.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) mode <= MODE_RESET;
    else
      case (state)
        S_ACQ:             mode <= MODE_ACQ;
        S_SEARCH:          mode <= MODE_SEARCH;
        S_CENTRE:          mode <= MODE_CENTRE;
        S_MARKER, S_FRAME: mode <= MODE_ALIGN;
        S_TRACK:           mode <= MODE_TRACK;
        default:           mode <= MODE_RESET;
      endcase

  assign frame_wait   = state == S_FRAME;
  assign train_marker = state == S_MARKER;
  assign train_done   = state == S_TRACK;
  assign train_fail   = train_done && flags != '0;

endmodule
