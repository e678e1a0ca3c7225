// d_cosim wrapper of the start-up controller, with its pins packed into vectors of 32 bits or less.

`timescale 1ns / 1ps

module etaprint_cosim (
    input  logic [18:0] in,
    output logic [16:0] control,
    output logic [15:0] word,
    output logic [15:0] mask
);

  logic clk, rst_n, ready;
  logic [15:0] col;

  assign {clk, rst_n, ready, col} = in;

  logic hold, done, cell_rst, pre_n, id_valid, busy;
  logic [7:0] row_sel;
  logic [2:0] id_row;

  etaprint_controller controller (
      .clk, .rst_n, .ready, .col,
      .hold, .done, .cell_rst, .row_sel, .pre_n,
      .id_word(word), .id_mask(mask), .id_row, .id_valid, .busy
  );

  assign control = {hold, done, cell_rst, row_sel, pre_n, id_row, id_valid, busy};

endmodule
