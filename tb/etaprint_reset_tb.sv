// Reset test of the start-up controller: no output bit may be x or z from reset on.

`timescale 1ns / 1ps

module etaprint_reset_tb;

  localparam real PERIOD = 50.0;
  localparam real INPUT_DELAY = 10.0;
  localparam real SAMPLE_DELAY = 1.0;
  localparam int STARTUP_LIMIT = 200;
  localparam int MESSAGE_LIMIT = 20;

  logic clk;
  logic rst_n;
  logic ready;
  logic [15:0] col;

  logic hold, done, cell_rst, pre_n, id_valid, busy;
  logic [7:0] row_sel;
  logic [15:0] id_word, id_mask;
  logic [2:0] id_row;

  etaprint_controller dut (
      .clk, .rst_n, .ready, .col,
      .hold, .done, .cell_rst, .row_sel, .pre_n,
      .id_word, .id_mask, .id_row, .id_valid, .busy
  );

  // Every input is set at time 0 through nonblocking assignments, so the change from x reaches the
  // controller's processes after they have started waiting on their edges.
  initial begin
    clk <= 1'b0;
    rst_n <= 1'b0;
    ready <= 1'b0;
    col <= 16'h0000;
  end

  always #(PERIOD / 2) clk = ~clk;

  // output sampling
  // The count is of output bits per sample: a bit that stays unknown over three samples counts three times.
  int unknown_outputs = 0;
  int samples = 0;
  int messages = 0;

  task automatic sample_outputs(input string cause);
    logic [48:0] outputs;
    int unknown;

    outputs = {hold, done, cell_rst, row_sel, pre_n, id_word, id_mask, id_row, id_valid, busy};
    unknown = 0;
    foreach (outputs[i]) if ($isunknown(outputs[i])) unknown++;

    samples++;
    if (unknown > 0) begin
      if (messages < MESSAGE_LIMIT)
        $display("UNKNOWN at %0.1f ns after %s, %0d bits: hold %b done %b cell_rst %b row_sel %b pre_n %b",
                 $realtime, cause, unknown, hold, done, cell_rst, row_sel, pre_n,
                 " id_word %h id_mask %h id_row %b id_valid %b busy %b", id_word, id_mask, id_row, id_valid, busy);
      messages++;
      unknown_outputs += unknown;
    end
  endtask

  always @(clk) begin
    #(SAMPLE_DELAY);
    sample_outputs("a clock edge");
  end

  always @(rst_n or ready or col) begin
    #(SAMPLE_DELAY);
    sample_outputs("an input change");
  end

  // column inputs
  // col moves to a new defined pattern each cycle, away from both clock edges.
  always @(posedge clk) begin
    #(INPUT_DELAY);
    col = {col[14:0], col[15] ^ col[13] ^ col[12] ^ col[10] ^ (col == 16'h0000)};
  end

  task automatic wait_cycles(input int cycles);
    repeat (cycles) @(posedge clk);
    #(INPUT_DELAY);
  endtask

  initial begin : stimulus
    int cycles;

    // reset, then its release with the domain still dark
    wait_cycles(4);
    rst_n = 1'b1;
    wait_cycles(3);

    // a whole start-up
    ready = 1'b1;
    cycles = 0;
    while (done !== 1'b1 && cycles < STARTUP_LIMIT) begin
      wait_cycles(1);
      cycles++;
    end
    if (done !== 1'b1) $display("note: no done within %0d cycles", STARTUP_LIMIT);
    wait_cycles(3);

    // second reset with the domain still lit, then a start-up cut short by ready
    rst_n = 1'b0;
    wait_cycles(4);
    rst_n = 1'b1;
    wait_cycles(20);
    ready = 1'b0;
    wait_cycles(3);

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("samples = %0d", samples);
    $finish(0);
  end

endmodule
