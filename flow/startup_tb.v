// One start-up of the routed controller, for its switching activity

`timescale 1ns / 1ps

module startup_tb;

  reg clk = 1'b0;
  reg rst_n = 1'b1;
  reg ready = 1'b0;
  reg [15:0] col = 16'hffff;

  wire hold, done, cell_rst, pre_n, id_valid, busy;
  wire [7:0] row_sel;
  wire [15:0] id_word, id_mask;
  wire [2:0] id_row;

  etaprint_controller dut (
      .clk(clk), .rst_n(rst_n), .ready(ready), .col(col),
      .hold(hold), .done(done), .cell_rst(cell_rst), .row_sel(row_sel), .pre_n(pre_n),
      .id_word(id_word), .id_mask(id_mask), .id_row(id_row), .id_valid(id_valid), .busy(busy)
  );

  always #25 clk = ~clk;

  // array stand-in
  // Each row holds a fixed word, and every even row flips one bit in the fourth evaluation, so the
  // stream must carry the first words with those bits masked.
  function [15:0] stored(input integer row);
    stored = 16'h9e37 ^ (16'h2f1b * (row + 1)) ^ (16'h0101 << row);
  endfunction

  function [15:0] unstable(input integer row);
    unstable = (row % 2 == 0) ? 16'h0001 << (2 * row + 1) : 16'h0000;
  endfunction

  integer evaluation = -1;
  integer row;

  // Bit lines are cleared while cell_rst is high (col all ones) and precharged after each falling
  // edge (col all zeros). A read answers 3 ns into its cycle.
  always @(posedge clk) begin
    #3;
    if (row_sel == 8'hff) evaluation = evaluation + 1;
    if (cell_rst) col = 16'hffff;
    else
      for (row = 0; row < 8; row = row + 1)
        if (row_sel[row]) col = stored(row) ^ (evaluation == 3 ? unstable(row) : 16'h0000);
  end

  always @(negedge clk) begin
    #0.5;
    if (!cell_rst) col = 16'h0000;
  end

  // stream check, mid-cycle
  integer words = 0;
  integer errors = 0;

  always @(negedge clk) begin
    if (id_valid) begin
      if (id_word !== stored(id_row) || id_mask !== ~unstable(id_row)) errors = errors + 1;
      words = words + 1;
    end
  end

  // The dump starts at 0 and ready rises 1 ns later, so the VCD spans the start-up alone.
  initial begin
    $dumpfile("startup.vcd");
    $dumpvars(2, dut);
    #1 ready = 1'b1;
    @(posedge done);
    if (words != 8 || evaluation != 6) errors = errors + 1;
    $display("startup_ns = %0.1f", $realtime - 1.0);
    $display("vcd_ns = %0.1f", $realtime);
    $display("evaluations = %0d", evaluation + 1);
    $display("words = %0d", words);
    $display("errors = %0d", errors);
    $finish;
  end

  initial begin
    #20000;
    $display("no done after 20 us");
    $finish;
  end

endmodule
