// ============================================================================
// prbs7_check.sv : PRBS7 reference of one bit and its error-word count
// ============================================================================

module prbs7_check #(
  parameter logic [6:0] SEED = 7'd1
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        restart,
  input  logic        clear_errors,
  input  logic        valid,
  input  logic [15:0] word,
  output logic [7:0]  errors
);

  import apaeyetrack_pkg::*;

  logic [6:0] state;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)       state <= SEED;
    else if (restart) state <= SEED;
    else if (valid)   state <= prbs7_advance(state);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      errors <= '0;
    else if (clear_errors)
      errors <= '0;
    else if (valid && word != prbs7_word(state) && errors != '1)
      errors <= errors + 8'd1;

endmodule
