// ============================================================================
// word_fifo.sv : eight-word FIFO from a bit clock to the group clock
// ============================================================================

module word_fifo (
  input  logic        write_clk,
  input  logic        write_rst_n,
  input  logic [15:0] write_word,
  input  logic        read_clk,
  input  logic        read_rst_n,
  input  logic        pop,
  input  logic        drop,
  output logic        empty,
  output logic [15:0] read_word
);

  import apaeyetrack_pkg::*;

  // The fill settles at two or three words, so eight slots leave room for a
  // two-word frame wait and a later stall of the group read.
  logic [15:0] slots [8];
  logic [3:0]  write_pointer;
  logic [3:0]  write_next;
  logic [3:0]  write_gray;
  logic [3:0]  write_gray_sync;
  logic [3:0]  read_pointer;
  logic [3:0]  fill;
  logic        skip;

  // write side, never stalled since the words keep coming
  assign write_next = write_pointer + 4'd1;

  always_ff @(posedge write_clk)
    slots[write_pointer[2:0]] <= write_word;

  always_ff @(posedge write_clk or negedge write_rst_n)
    if (!write_rst_n) begin
      write_pointer <= '0;
      write_gray    <= '0;
    end else begin
      write_pointer <= write_next;
      write_gray    <= 4'(to_gray(7'(write_next)));
    end

  // read side
  sync_bus #(.WIDTH(4)) u_pointer (
    .clk   (read_clk),
    .rst_n (read_rst_n),
    .d     (write_gray),
    .q     (write_gray_sync)
  );

  always_comb begin
    fill  = 4'(from_gray(7'(write_gray_sync))) - read_pointer;
    empty = fill == 4'd0;
    // Dropping a word while two wait brings the fill down to the synchroniser
    // delay, whatever order the two resets were released in.
    skip  = drop && fill >= 4'd2;
  end

  always_ff @(posedge read_clk or negedge read_rst_n)
    if (!read_rst_n) begin
      read_pointer <= '0;
      read_word    <= '0;
    end else if (pop && !empty) begin
      read_pointer <= read_pointer + (skip ? 4'd2 : 4'd1);
      read_word    <= slots[read_pointer[2:0] + (skip ? 3'd1 : 3'd0)];
    end

endmodule
