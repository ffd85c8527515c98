// ============================================================================
// sync_bus.sv : two-flop synchroniser of quasi-static wires
// ============================================================================

// Each wire is synchronised on its own, so a bus that changes in more than
// one wire at once can be seen torn for one clock. The sources are Gray
// codes, single flags or registers written while the loops are held.
module sync_bus #(
  parameter int WIDTH = 1
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] d,
  output logic [WIDTH-1:0] q
);

  logic [WIDTH-1:0] meta;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      meta <= '0;
      q    <= '0;
    end else begin
      meta <= d;
      q    <= meta;
    end

endmodule
