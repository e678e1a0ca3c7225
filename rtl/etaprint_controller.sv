// Start-up controller of the etaprint ID array.
// Once ready releases its reset, the controller holds the domain lit, waits eight cycles and then evaluates
// the array seven times: reset with the read ports preset, resolve, and a precharge and a read of every row.
// The first evaluation stores a reference word per row; every later read clears the agreement bits where it
// differs. The eight words are then streamed with their masks, hold is dropped and done is raised.

`timescale 1ns / 1ps

module etaprint_controller #(
    parameter int ROWS = 8,
    parameter int COLUMNS = 16,
    parameter int EVALUATIONS = 7,
    parameter int SETTLE_CYCLES = 8
) (
    input  logic                       clk,
    input  logic                       rst_n,
    input  logic                       ready,
    input  logic [COLUMNS-1:0]         col,
    output logic                       hold,
    output logic                       done,
    output logic                       cell_rst,
    output logic [ROWS-1:0]            row_sel,
    output logic                       pre_n,
    output logic [COLUMNS-1:0]         id_word,
    output logic [COLUMNS-1:0]         id_mask,
    output logic [$clog2(ROWS)-1:0]    id_row,
    output logic                       id_valid,
    output logic                       busy
);

  localparam int ROW_BITS = $clog2(ROWS);
  // reset 2, resolve 2, then precharge and read for every row
  localparam int PHASES = 4 + 2 * ROWS;
  localparam int PHASE_BITS = $clog2(PHASES);
  localparam int EVAL_BITS = $clog2(EVALUATIONS);
  localparam int COUNT_BITS = $clog2(SETTLE_CYCLES);

  localparam logic [1:0] SETTLE = 2'd0;
  localparam logic [1:0] EVALUATE = 2'd1;
  localparam logic [1:0] STREAM = 2'd2;
  localparam logic [1:0] FINISHED = 2'd3;

  // reset synchroniser
  // Ready and rst_n both reset the controller at once; the release is taken through two flops so that
  // it meets recovery at the first clock edge after the domain is up.
  logic async_rst_n;
  logic [1:0] rst_sync;
  logic rst_int_n;

  assign async_rst_n = rst_n & ready;

  always_ff @(posedge clk or negedge async_rst_n) begin
    if (!async_rst_n) rst_sync <= 2'b00;
    else rst_sync <= {rst_sync[0], 1'b1};
  end

  assign rst_int_n = rst_sync[1];

  // sequence state
  logic [1:0] mode, mode_next;
  logic [COUNT_BITS-1:0] count, count_next;
  logic [EVAL_BITS-1:0] evaluation, evaluation_next;
  logic [PHASE_BITS-1:0] phase, phase_next;
  logic [ROW_BITS-1:0] row, row_next;

  always_comb begin
    mode_next = mode;
    count_next = count;
    evaluation_next = evaluation;
    phase_next = phase;
    row_next = row;

    case (mode)
      SETTLE: begin
        if (count == COUNT_BITS'(SETTLE_CYCLES - 1)) begin
          mode_next = EVALUATE;
          evaluation_next = '0;
          phase_next = '0;
        end else begin
          count_next = count + 1'b1;
        end
      end

      EVALUATE: begin
        if (phase == PHASE_BITS'(PHASES - 1)) begin
          phase_next = '0;
          if (evaluation == EVAL_BITS'(EVALUATIONS - 1)) begin
            mode_next = STREAM;
            row_next = '0;
          end else begin
            evaluation_next = evaluation + 1'b1;
          end
        end else begin
          phase_next = phase + 1'b1;
        end
      end

      STREAM: begin
        if (row == ROW_BITS'(ROWS - 1)) mode_next = FINISHED;
        else row_next = row + 1'b1;
      end

      default: ;
    endcase
  end

  // read of one row
  // Phases 4, 6, ... precharge and phases 5, 7, ... read; col is taken at the edge that ends a read phase.
  logic reading;
  logic [ROW_BITS-1:0] read_row;

  assign reading = (mode == EVALUATE) && (phase >= PHASE_BITS'(4)) && phase[0];
  assign read_row = ROW_BITS'((phase - PHASE_BITS'(4)) >> 1);

  // registered outputs, decoded from the next state
  logic cell_rst_next, pre_n_next, id_valid_next, busy_next;
  logic [ROWS-1:0] row_sel_next;
  logic read_next;
  logic [ROW_BITS-1:0] read_row_next;

  assign read_next = (mode_next == EVALUATE) && (phase_next >= PHASE_BITS'(4)) && phase_next[0];
  assign read_row_next = ROW_BITS'((phase_next - PHASE_BITS'(4)) >> 1);

  always_comb begin
    cell_rst_next = 1'b0;
    pre_n_next = 1'b0;
    row_sel_next = '0;
    id_valid_next = 1'b0;
    busy_next = (mode_next != FINISHED);

    if (mode_next == EVALUATE) begin
      cell_rst_next = (phase_next < PHASE_BITS'(2));
      // every row line is raised once during reset so that both read stacks of a cell start level
      if (phase_next == '0) row_sel_next = '1;
      if (read_next) begin
        pre_n_next = 1'b1;
        row_sel_next[read_row_next] = 1'b1;
      end
    end

    id_valid_next = (mode_next == STREAM);
  end

  // reference and agreement
  logic [COLUMNS-1:0] reference [ROWS];
  logic [COLUMNS-1:0] agreement [ROWS];

  always_ff @(posedge clk or negedge rst_int_n) begin
    if (!rst_int_n) begin
      for (int r = 0; r < ROWS; r++) begin
        reference[r] <= '0;
        agreement[r] <= '0;
      end
    end else if (reading) begin
      if (evaluation == '0) begin
        reference[read_row] <= col;
        agreement[read_row] <= '1;
      end else begin
        agreement[read_row] <= agreement[read_row] & ~(col ^ reference[read_row]);
      end
    end
  end

  always_ff @(posedge clk or negedge rst_int_n) begin
    if (!rst_int_n) begin
      mode <= SETTLE;
      count <= '0;
      evaluation <= '0;
      phase <= '0;
      row <= '0;
      hold <= 1'b0;
      done <= 1'b0;
      busy <= 1'b0;
      cell_rst <= 1'b0;
      row_sel <= '0;
      pre_n <= 1'b0;
      id_word <= '0;
      id_mask <= '0;
      id_row <= '0;
      id_valid <= 1'b0;
    end else begin
      mode <= mode_next;
      count <= count_next;
      evaluation <= evaluation_next;
      phase <= phase_next;
      row <= row_next;
      hold <= busy_next;
      done <= ~busy_next;
      busy <= busy_next;
      cell_rst <= cell_rst_next;
      row_sel <= row_sel_next;
      pre_n <= pre_n_next;
      id_valid <= id_valid_next;
      if (id_valid_next) begin
        id_word <= reference[row_next];
        id_mask <= agreement[row_next];
        id_row <= row_next;
      end else begin
        id_word <= '0;
        id_mask <= '0;
        id_row <= '0;
      end
    end
  end

endmodule
