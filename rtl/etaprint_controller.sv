// Start-up controller of the etaprint ID array.
// Once ready releases its reset, the controller holds the domain lit, waits eight cycles and evaluates the
// array seven times. An evaluation is one cycle of reset with the read ports preset, one of resolve and
// one cycle for each row read: the row line is up for the first half and col is taken at the falling edge.
// The first evaluation stores a reference word per row, every later read clears the agreement bits where
// it differs, and the eight words are then streamed with their masks before hold drops and done rises.
// The cells are held in reset at all other times, from reset on, so none of them resolves while VDDI ramps.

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
  // reset and preset, resolve, one read for every row
  localparam int PHASES = 2 + ROWS;
  localparam int FIRST_READ = 2;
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

  // phase decode, registered with the state
  logic preset_next, read_next, hold_cells_next;
  logic [ROW_BITS-1:0] read_row_next;

  assign preset_next = (mode_next == EVALUATE) && (phase_next == '0);
  assign read_next = (mode_next == EVALUATE) && (phase_next >= PHASE_BITS'(FIRST_READ));
  assign read_row_next = ROW_BITS'(phase_next - PHASE_BITS'(FIRST_READ));
  assign hold_cells_next = (mode_next != EVALUATE) || preset_next;

  logic preset, first_evaluation;
  logic [ROWS-1:0] read_rise;

  always_ff @(posedge clk or negedge rst_int_n) begin
    if (!rst_int_n) begin
      mode <= SETTLE;
      count <= '0;
      evaluation <= '0;
      phase <= '0;
      row <= '0;
      preset <= 1'b0;
      read_rise <= '0;
      first_evaluation <= 1'b0;
      cell_rst <= 1'b1;
      hold <= 1'b0;
      done <= 1'b0;
      busy <= 1'b0;
    end else begin
      mode <= mode_next;
      count <= count_next;
      evaluation <= evaluation_next;
      phase <= phase_next;
      row <= row_next;
      preset <= preset_next;
      read_rise <= read_next ? ROWS'(1) << read_row_next : '0;
      first_evaluation <= (evaluation_next == '0);
      cell_rst <= hold_cells_next;
      hold <= (mode_next != FINISHED);
      done <= (mode_next == FINISHED);
      busy <= (mode_next != FINISHED);
    end
  end

  // second half of each cycle
  // Timing exception: these flops take the falling edge, and so does the store below. The row line drops
  // and the precharge returns half a cycle after they rose, and col is captured at that same edge, so the
  // read is a half-cycle path. Each output pulse is the AND of its own rising-edge flop and the
  // falling-edge copy, so only one flop moves at each edge and no output glitches. A row is never read in
  // two cycles in a row.
  logic preset_late, reset_late, resolve_late;
  logic [ROWS-1:0] read_late;

  always_ff @(negedge clk or negedge rst_int_n) begin
    if (!rst_int_n) begin
      preset_late <= 1'b0;
      reset_late <= 1'b1;
      resolve_late <= 1'b0;
      read_late <= '0;
    end else begin
      preset_late <= preset;
      reset_late <= cell_rst;
      resolve_late <= reset_late & ~cell_rst;
      read_late <= read_rise;
    end
  end

  // array controls
  // Every row line is raised in the first half of the reset cycle with the bit lines cleared, so both read
  // stacks of every cell start each evaluation at 0 V. The precharge stays off while the clear is on and
  // for the first half of the resolve cycle: charging 32 bit lines at the release drooped VDDI by 120 mV
  // while the latches decided, and moved a near-balanced cell with the timing of that edge.
  logic [ROWS-1:0] row_up;
  logic preset_up;

  assign row_up = read_rise & ~read_late;
  assign preset_up = preset & ~preset_late;
  assign row_sel = row_up | {ROWS{preset_up}};
  assign pre_n = cell_rst | reset_late | (|row_up);

  // store clocks, one pair a row
  // A row's clocks run from the falling edge before its read to the rising edge that ends it, so they
  // give two falling edges: the first keeps the row as it is, and the second, at the end of the read,
  // captures col. The enable opens at a falling edge (the previous row's read_late, as rows are read in
  // order, or resolve_late before row 0) and closes with read_rise at a rising edge. Neither can add a
  // clock edge while the row is read. An enable that rose at a rising edge, as read_rise alone does, races the gated clock
  // there: at slow corner the routed netlist gave it no margin at all, and the gate-level start-up
  // caught a second write of row 5. The reference clock runs in the first evaluation alone.
  logic [ROWS-1:0] store_armed, reference_clk, agreement_clk;

  assign store_armed = {read_late[ROWS-2:0], resolve_late} | read_rise;
  assign agreement_clk = {ROWS{clk}} | ~store_armed;
  assign reference_clk = {ROWS{clk}} | ~(store_armed & {ROWS{first_evaluation}});

  // reference and agreement
  // No reset: the first evaluation writes every bit before the stream reads any. No store flop moves at a
  // rising edge, so the release of the array (cell_rst falling at the rising edge that starts the
  // resolve cycle) never coincides with a store write. The cycle before that edge is the reset cycle, in
  // which no row is read, so every store clock also stays high through it.
  logic [ROWS-1:0][COLUMNS-1:0] reference;
  logic [ROWS-1:0][COLUMNS-1:0] agreement;
  logic [ROWS-1:0][COLUMNS-1:0] row_col;

  for (genvar r = 0; r < ROWS; r++) begin : store_row
    // A row sees col only in the cycle that reads it. col moves in every cycle of an evaluation, and
    // fanned out to all eight rows it cost more in the store's data pins and compare gates than the
    // store's clocks did.
    assign row_col[r] = col & {COLUMNS{read_rise[r]}};

    always_ff @(negedge reference_clk[r]) begin
      if (read_rise[r]) reference[r] <= row_col[r];
    end

    always_ff @(negedge agreement_clk[r]) begin
      if (!read_rise[r]) agreement[r] <= agreement[r];
      else if (first_evaluation) agreement[r] <= '1;
      else agreement[r] <= agreement[r] & ~(row_col[r] ^ reference[r]);
    end
  end

  // word stream
  // The word registers are clocked only while they load a word or clear the last one.
  logic stream_load, stream_clk;

  assign stream_load = (mode_next == STREAM);
  assign stream_clk = clk | ~(stream_load | id_valid);

  always_ff @(posedge clk or negedge rst_int_n) begin
    if (!rst_int_n) id_valid <= 1'b0;
    else id_valid <= stream_load;
  end

  always_ff @(posedge stream_clk or negedge rst_int_n) begin
    if (!rst_int_n) begin
      id_word <= '0;
      id_mask <= '0;
      id_row <= '0;
    end else if (stream_load) begin
      id_word <= reference[row_next];
      id_mask <= agreement[row_next];
      id_row <= row_next;
    end else begin
      id_word <= '0;
      id_mask <= '0;
      id_row <= '0;
    end
  end

endmodule
