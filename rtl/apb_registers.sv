// ============================================================================
// apb_registers.sv : APB3 register block of the group
// ============================================================================

module apb_registers (
  input  logic              clk,
  input  logic              rst_n,

  input  logic              psel,
  input  logic              penable,
  input  logic              pwrite,
  input  logic [11:0]       paddr,
  input  logic [31:0]       pwdata,
  output logic [31:0]       prdata,
  output logic              pready,
  output logic              pslverr,

  output logic              train_enable,
  output logic              restart,
  output logic              dtl_enable,
  output logic              etl_enable,
  output logic              clear_errors,
  output logic [1:0]        gain_p,
  output logic [1:0]        gain_i,
  output logic [5:0]        threshold,
  output logic [12:0]       timeout_acq,
  output logic [12:0]       timeout_search,
  output logic [12:0]       timeout_centre,
  output logic [12:0]       timeout_align,
  output logic [6:0]        override_code,
  output logic              override_force,
  output logic [15:0]       override_mask,

  input  logic [2:0]        state,
  input  logic              train_done,
  input  logic              train_fail,
  input  logic              aligned,
  input  logic              train_marker,
  input  logic [15:0]       flags,
  input  logic [15:0]       acq_locked,
  input  logic [15:0]       search_done,
  input  logic [15:0]       centred,
  input  logic [15:0]       marker_found,
  input  logic [15:0]       narrow,
  input  logic [15:0][6:0]  code_gray,
  input  logic [15:0][4:0]  left_gray,
  input  logic [15:0][4:0]  right_gray,
  input  logic [15:0][7:0]  errors
);

  import apaeyetrack_pkg::*;

  localparam logic [11:0] A_CTRL           = 12'h000;
  localparam logic [11:0] A_STATUS         = 12'h004;
  localparam logic [11:0] A_LOOP           = 12'h008;
  localparam logic [11:0] A_TIMEOUT_ACQ    = 12'h00C;
  localparam logic [11:0] A_TIMEOUT_SEARCH = 12'h010;
  localparam logic [11:0] A_TIMEOUT_CENTRE = 12'h014;
  localparam logic [11:0] A_TIMEOUT_ALIGN  = 12'h018;
  localparam logic [11:0] A_OVERRIDE       = 12'h01C;
  localparam logic [11:0] A_FLAGS          = 12'h020;

  logic        write;
  logic        writable;
  logic        readable;
  logic [3:0]  bit_index;
  logic        bit_codes;
  logic        bit_status;
  logic [15:0] locked;
  logic [6:0]  code;
  logic [4:0]  left;
  logic [4:0]  right;

  // ---------------------------------------------------------------------------
  // Decode
  // ---------------------------------------------------------------------------
  always_comb begin
    bit_index  = paddr[5:2];
    bit_codes  = paddr[11:6] == 6'h01 && paddr[1:0] == 2'b00;
    bit_status = paddr[11:6] == 6'h02 && paddr[1:0] == 2'b00;
    case (paddr)
      A_CTRL, A_LOOP, A_TIMEOUT_ACQ, A_TIMEOUT_SEARCH, A_TIMEOUT_CENTRE,
      A_TIMEOUT_ALIGN, A_OVERRIDE: writable = 1'b1;
      default:                     writable = 1'b0;
    endcase
    readable = writable || paddr == A_STATUS || paddr == A_FLAGS || bit_codes || bit_status;
    write    = psel && penable && pwrite && writable;
  end

  assign pready  = 1'b1;
  assign pslverr = psel && penable && (pwrite ? !writable : !readable);

  // ---------------------------------------------------------------------------
  // Control registers
  // ---------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      train_enable   <= 1'b1;
      restart        <= 1'b0;
      dtl_enable     <= 1'b1;
      etl_enable     <= 1'b1;
      clear_errors   <= 1'b0;
      gain_p         <= 2'd0;
      gain_i         <= 2'd3;
      threshold      <= 6'd1;
      timeout_acq    <= 13'd1024;
      timeout_search <= 13'd2048;
      timeout_centre <= 13'd1536;
      timeout_align  <= 13'd512;
      override_code  <= 7'd0;
      override_force <= 1'b0;
      override_mask  <= 16'd0;
    end else begin
      restart      <= write && paddr == A_CTRL && pwdata[1];
      clear_errors <= write && paddr == A_CTRL && pwdata[4];
      if (write) begin
        case (paddr)
          A_CTRL: begin
            train_enable <= pwdata[0];
            dtl_enable   <= pwdata[2];
            etl_enable   <= pwdata[3];
          end
          A_LOOP: begin
            gain_p    <= pwdata[1:0];
            gain_i    <= pwdata[5:4];
            threshold <= pwdata[13:8];
          end
          A_TIMEOUT_ACQ:    timeout_acq    <= pwdata[12:0];
          A_TIMEOUT_SEARCH: timeout_search <= pwdata[12:0];
          A_TIMEOUT_CENTRE: timeout_centre <= pwdata[12:0];
          A_TIMEOUT_ALIGN:  timeout_align  <= pwdata[12:0];
          A_OVERRIDE: begin
            override_code  <= pwdata[6:0];
            override_force <= pwdata[8];
            override_mask  <= pwdata[31:16];
          end
          default: ;
        endcase
      end
    end

  // ---------------------------------------------------------------------------
  // Read back
  // ---------------------------------------------------------------------------
  assign locked = train_done ? (~flags & {16{aligned}}) : '0;

  always_comb begin
    code  = from_gray(code_gray[bit_index]);
    left  = 5'(from_gray(7'(left_gray[bit_index])));
    right = 5'(from_gray(7'(right_gray[bit_index])));
    prdata = '0;
    if (bit_codes) begin
      prdata[6:0]   = code;
      prdata[13:8]  = -6'(left);
      prdata[21:16] = 6'(right);
      prdata[29:24] = 6'(left) + 6'(right);
    end else if (bit_status) begin
      prdata[0]     = acq_locked[bit_index];
      prdata[1]     = search_done[bit_index];
      prdata[2]     = centred[bit_index];
      prdata[3]     = marker_found[bit_index];
      prdata[4]     = narrow[bit_index];
      prdata[5]     = flags[bit_index];
      prdata[6]     = locked[bit_index];
      prdata[23:16] = errors[bit_index];
    end else begin
      case (paddr)
        A_CTRL:           prdata = {28'd0, etl_enable, dtl_enable, 1'b0, train_enable};
        A_STATUS:         prdata = {20'd0, train_marker, aligned, train_fail, train_done, 5'd0, state};
        A_LOOP:           prdata = {18'd0, threshold, 2'd0, gain_i, 2'd0, gain_p};
        A_TIMEOUT_ACQ:    prdata = {19'd0, timeout_acq};
        A_TIMEOUT_SEARCH: prdata = {19'd0, timeout_search};
        A_TIMEOUT_CENTRE: prdata = {19'd0, timeout_centre};
        A_TIMEOUT_ALIGN:  prdata = {19'd0, timeout_align};
        A_OVERRIDE:       prdata = {override_mask, 7'd0, override_force, 1'b0, override_code};
        A_FLAGS:          prdata = {locked, flags};
        default:          prdata = '0;
      endcase
    end
  end

endmodule
