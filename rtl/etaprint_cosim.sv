// d_cosim wrapper of the start-up controller, with its pins packed into vectors of 32 bits or less.

`timescale 1ns / 1ps

module etaprint_cosim (
    input  logic [18:0] in,
    output logic [16:0] control,
    output logic [15:0] word,
    output logic [15:0] mask
);

  localparam int EVALUATIONS = 7;

  logic clk, rst_n, ready;
  logic [15:0] col;

  assign {clk, rst_n, ready, col} = in;

  logic hold, done, cell_rst, pre_n, id_valid, busy;
  logic [7:0] row_sel;
  logic [2:0] id_row;

  etaprint_controller #(.EVALUATIONS(EVALUATIONS)) controller (
      .clk, .rst_n, .ready, .col,
      .hold, .done, .cell_rst, .row_sel, .pre_n,
      .id_word(word), .id_mask(mask), .id_row, .id_valid, .busy
  );

  assign control = {hold, done, cell_rst, row_sel, pre_n, id_row, id_valid, busy};

  // progress lines in the run's log
  // An evaluation ends where the cells go back into reset after its release, and the stream ends where
  // id_valid falls. The time is the simulator's, which d_cosim keeps in step with the analog run.
  int evaluations = 0;
  int words = 0;
  bit released = 1'b0;

  always @(negedge cell_rst) released = 1'b1;

  always @(posedge cell_rst) begin
    if (released) begin
      released = 1'b0;
      evaluations++;
      $display("evaluation %0d of %0d done at %0.2f us", evaluations, EVALUATIONS, $realtime / 1000.0);
      $fflush();
    end
  end

  always @(negedge clk) if (id_valid) words++;

  always @(negedge id_valid) begin
    if (words > 0) begin
      $display("last word out at %0.2f us (%0d words)", $realtime / 1000.0, words);
      $fflush();
    end
  end

endmodule
