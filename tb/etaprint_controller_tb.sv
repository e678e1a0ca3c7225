// Self-checking testbench of the start-up controller, with a stand-in for the array.

`timescale 1ns / 1ps

module etaprint_controller_tb;

  localparam int ROWS = 8;
  localparam int COLUMNS = 16;
  localparam int CELLS = ROWS * COLUMNS;
  localparam int EVALUATIONS = 7;
  localparam int SETTLE_CYCLES = 8;
  localparam int PHASES = 2 + ROWS;

  // rising edges after the reset release at which each part of a start-up begins
  localparam int SYNC_EDGES = 2;
  localparam int BUSY_EDGE = SYNC_EDGES + 1;
  localparam int EVALUATE_EDGE = SYNC_EDGES + SETTLE_CYCLES;
  localparam int STREAM_EDGE = EVALUATE_EDGE + EVALUATIONS * PHASES;
  localparam int DONE_EDGE = STREAM_EDGE + ROWS;

  localparam real PERIOD = 50.0;
  localparam real INPUT_DELAY = 10.0;
  localparam real SAMPLE_DELAY = 20.0;
  localparam real SETTLE_DELAY = 0.01;
  localparam real READ_DELAY = 5.0;
  localparam real COLUMN_HOLD = 1.0;
  localparam int STARTUP_LIMIT = 200;
  localparam int WATCHDOG_CYCLES = 5000;
  localparam int MESSAGE_LIMIT = 40;
  localparam int PPM = 1000000;

  logic clk = 1'b0;
  logic rst_n;
  logic ready;
  logic [COLUMNS-1:0] col = 'x;

  logic hold, done, cell_rst, pre_n, id_valid, busy;
  logic [ROWS-1:0] row_sel;
  logic [COLUMNS-1:0] id_word, id_mask;
  logic [2:0] id_row;

  etaprint_controller dut (
      .clk, .rst_n, .ready, .col,
      .hold, .done, .cell_rst, .row_sel, .pre_n,
      .id_word, .id_mask, .id_row, .id_valid, .busy
  );

  always #(PERIOD / 2) clk = ~clk;

  logic controller_reset;
  assign controller_reset = !(rst_n && ready);

  // failure count
  int failures = 0;
  int checks = 0;

  task automatic expect_true(input bit ok, input string message);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= MESSAGE_LIMIT) $display("FAIL at %0.1f ns: %s", $realtime, message);
      if (failures == MESSAGE_LIMIT + 1) $display("further failures are counted but not shown");
    end
  endtask

  // cell probabilities
  int unsigned p_one [CELLS];

  // Count the groups of digits on a line, or return -1 for any other character or a group of more than
  // seven digits, so that a sign, a decimal point or an overflowing value is refused before $sscanf.
  // 8'd13 is a carriage return, which has no escape in SystemVerilog.
  function automatic int count_numbers(input string line);
    int groups, digits;

    groups = 0;
    digits = 0;
    for (int i = 0; i < line.len(); i++) begin
      if (line[i] >= "0" && line[i] <= "9") begin
        if (digits == 0) groups++;
        digits++;
        if (digits > 7) return -1;
      end else if (line[i] == " " || line[i] == "\t" || line[i] == 8'd13 || line[i] == "\n") begin
        digits = 0;
      end else begin
        return -1;
      end
    end
    return groups;
  endfunction

  function automatic byte first_character(input string line);
    for (int i = 0; i < line.len(); i++)
      if (line[i] != " " && line[i] != "\t" && line[i] != 8'd13) return line[i];
    return 0;
  endfunction

  task automatic load_cells(input string path);
    int file, line_number, row, column, ppm, count;
    string line;
    bit seen [CELLS];

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open the cell file %s", path);

    line_number = 0;
    count = 0;
    foreach (seen[i]) seen[i] = 0;
    while ($fgets(line, file) > 0) begin
      line_number++;
      if (line.len() > 0 && line[line.len() - 1] == "\n") line = line.substr(0, line.len() - 2);
      if (first_character(line) == 0 || first_character(line) == "#") continue;

      if (count_numbers(line) != 3 || $sscanf(line, "%d %d %d", row, column, ppm) != 3)
        $fatal(1, "%s line %0d: expected row, column and p_one in ppm, got: %s", path, line_number, line);
      if (row >= ROWS || column >= COLUMNS || ppm > PPM)
        $fatal(1, "%s line %0d: out of range: %s", path, line_number, line);
      if (seen[row * COLUMNS + column])
        $fatal(1, "%s line %0d: row %0d column %0d given twice", path, line_number, row, column);

      seen[row * COLUMNS + column] = 1;
      p_one[row * COLUMNS + column] = ppm;
      count++;
    end
    $fclose(file);

    if (count != CELLS) $fatal(1, "%s: %0d cells instead of %0d", path, count, CELLS);
  endtask

  // seeded draws (splitmix64), the same on every simulator
  bit [63:0] random_state;

  function automatic bit [63:0] next_random();
    bit [63:0] z;
    random_state += 64'h9E37_79B9_7F4A_7C15;
    z = random_state;
    z = (z ^ (z >> 30)) * 64'hBF58_476D_1CE4_E5B9;
    z = (z ^ (z >> 27)) * 64'h94D0_49BB_1331_11EB;
    return z ^ (z >> 31);
  endfunction

  // array stand-in
  // It acts shortly after each change of the controls, once every update of that instant has settled,
  // so that the order of same-time events in the simulator does not matter. col is x except from
  // READ_DELAY after a row line rises until COLUMN_HOLD after it falls, so a capture at any other time
  // than the falling edge of the read leaves an x in the word.
  logic [COLUMNS-1:0] latch [ROWS];
  logic [COLUMNS-1:0] reads [EVALUATIONS][ROWS];
  int read_count [EVALUATIONS][ROWS];
  int evaluation;
  bit released;
  logic cell_rst_seen = 1'b1;
  logic [ROWS-1:0] row_sel_seen = '0;

  task automatic clear_records();
    for (int e = 0; e < EVALUATIONS; e++)
      for (int r = 0; r < ROWS; r++) begin
        reads[e][r] = 'x;
        read_count[e][r] = 0;
      end
    evaluation = -1;
  endtask

  task automatic release_cells();
    evaluation++;
    expect_true(evaluation < EVALUATIONS,
                $sformatf("release %0d in one start-up, only %0d expected", evaluation + 1, EVALUATIONS));
    for (int r = 0; r < ROWS; r++)
      for (int c = 0; c < COLUMNS; c++)
        latch[r][c] = (next_random() % PPM) < p_one[r * COLUMNS + c];
    released = 1;
  endtask

  task automatic read_row(input int row);
    expect_true(released, $sformatf("row %0d raised while the cells are held in reset", row));
    if (!released || evaluation >= EVALUATIONS) begin
      col <= #(COLUMN_HOLD) 'x;
      return;
    end

    read_count[evaluation][row]++;
    expect_true(read_count[evaluation][row] == 1,
                $sformatf("row %0d read twice in evaluation %0d", row, evaluation + 1));
    reads[evaluation][row] = latch[row];
    col <= #(READ_DELAY - SETTLE_DELAY) latch[row];
  endtask

  always @(posedge controller_reset) clear_records();

  always @(cell_rst or row_sel) begin
    #(SETTLE_DELAY);

    if (cell_rst !== cell_rst_seen) begin
      if (cell_rst === 1'b0 && !controller_reset) release_cells();
      else released = 0;
      cell_rst_seen = cell_rst;
    end

    if (row_sel !== row_sel_seen) begin
      if (row_sel === '0) begin
        col <= #(COLUMN_HOLD) 'x;
      end else if ($onehot(row_sel) && cell_rst === 1'b0) begin
        for (int r = 0; r < ROWS; r++) if (row_sel[r]) read_row(r);
      end else if (row_sel === '1 && cell_rst === 1'b1) begin
        // read-port preset, nothing to read
      end else begin
        expect_true(0, $sformatf("row_sel %b with cell_rst %b is neither a read nor the preset", row_sel,
                                 cell_rst));
        col <= #(COLUMN_HOLD) 'x;
      end
      row_sel_seen = row_sel;
    end
  end

  // sequence check against the schedule
  // The edge count is reset with the controller, so each half cycle is compared with the sequence of the
  // RTL header: settle, then seven evaluations of preset, resolve and eight row reads, then the stream.
  int edges;

  always @(posedge clk or posedge controller_reset) begin
    if (controller_reset) edges <= 0;
    else edges <= edges + 1;
  end

  task automatic check_schedule(input bit second_half);
    logic want_cell_rst, want_pre_n, want_busy, want_done, want_valid;
    logic [ROWS-1:0] want_row_sel;
    int phase;
    string half;

    if (second_half) half = "second";
    else half = "first";

    want_cell_rst = 1'b1;
    want_row_sel = '0;
    want_pre_n = 1'b1;
    want_busy = (edges >= BUSY_EDGE) && (edges < DONE_EDGE);
    want_done = (edges >= DONE_EDGE);
    want_valid = (edges >= STREAM_EDGE) && (edges < DONE_EDGE);

    if (edges >= EVALUATE_EDGE && edges < STREAM_EDGE) begin
      phase = (edges - EVALUATE_EDGE) % PHASES;
      if (phase == 0) begin
        if (!second_half) want_row_sel = '1;
      end else begin
        want_cell_rst = 1'b0;
        want_pre_n = !second_half;
        if (phase >= 2 && !second_half) want_row_sel = ROWS'(1) << (phase - 2);
      end
    end

    expect_true({cell_rst, row_sel, pre_n} === {want_cell_rst, want_row_sel, want_pre_n},
                $sformatf("cycle %0d %s half: cell_rst %b row_sel %b pre_n %b, expected %b %b %b", edges, half,
                          cell_rst, row_sel, pre_n, want_cell_rst, want_row_sel, want_pre_n));
    expect_true({busy, hold, done, id_valid} === {want_busy, want_busy, want_done, want_valid},
                $sformatf("cycle %0d %s half: busy %b hold %b done %b id_valid %b, expected %b %b %b %b", edges,
                          half, busy, hold, done, id_valid, want_busy, want_busy, want_done, want_valid));
  endtask

  always @(posedge clk) begin
    #(SAMPLE_DELAY);
    check_schedule(0);
  end

  always @(negedge clk) begin
    #(SAMPLE_DELAY);
    check_schedule(1);
  end

  // host side
  // Words are taken at the rising edge that ends their cycle of id_valid, as a host would.
  int stream_row;
  int streamed [ROWS];
  bit done_seen;
  int words = 0;
  int unstable_bits = 0;
  int startups = 0;

  task automatic clear_stream();
    stream_row = 0;
    foreach (streamed[r]) streamed[r] = 0;
    done_seen = 0;
  endtask

  always @(posedge controller_reset) clear_stream();

  task automatic check_word();
    logic [COLUMNS-1:0] agreement;
    int row;
    bit complete;

    words++;
    expect_true(id_row === 3'(stream_row),
                $sformatf("word %0d of the stream carries id_row %0d", stream_row, id_row));
    stream_row++;
    if ($isunknown(id_row)) return;

    row = id_row;
    streamed[row]++;
    complete = 1;
    for (int e = 0; e < EVALUATIONS; e++) complete &= (read_count[e][row] == 1);
    expect_true(complete, $sformatf("row %0d streamed before its seven reads", row));
    if (!complete) return;

    agreement = '1;
    for (int e = 1; e < EVALUATIONS; e++) agreement &= ~(reads[e][row] ^ reads[0][row]);
    expect_true(id_word === reads[0][row],
                $sformatf("row %0d word %h, first read %h", row, id_word, reads[0][row]));
    expect_true(id_mask === agreement, $sformatf("row %0d mask %h, agreement of the reads %h", row, id_mask,
                                                 agreement));
    unstable_bits += COLUMNS - $countones(agreement);
  endtask

  task automatic check_stream_complete();
    bit each_once;

    each_once = 1;
    foreach (streamed[r]) each_once &= (streamed[r] == 1);
    expect_true(stream_row == ROWS && each_once,
                $sformatf("done after %0d valid words, rows streamed once each %b", stream_row, each_once));
    startups++;
  endtask

  always @(posedge clk) begin
    if (!controller_reset) begin
      if (id_valid === 1'b1) check_word();
      else if (stream_row > 0 && stream_row < ROWS)
        expect_true(0, $sformatf("id_valid low after %0d words", stream_row));

      if (done === 1'b1 && !done_seen) begin
        done_seen = 1;
        check_stream_complete();
      end
    end
  end

  // stimulus
  task automatic wait_cycles(input int cycles);
    repeat (cycles) @(posedge clk);
    #(INPUT_DELAY);
  endtask

  // Wait for done, then let the domain go dark as power_control does once done clears the request.
  task automatic finish_startup();
    int cycles;

    cycles = 0;
    while (done !== 1'b1 && cycles < STARTUP_LIMIT) begin
      wait_cycles(1);
      cycles++;
    end
    expect_true(done === 1'b1, $sformatf("no done within %0d cycles", STARTUP_LIMIT));

    wait_cycles(4);
    ready = 1'b0;
  endtask

  task automatic report();
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $display("words = %0d", words);
    $display("startups = %0d", startups);
    $display("unstable_bits = %0d", unstable_bits);
  endtask

  initial begin : stimulus
    string path;
    int seed;

    rst_n <= 1'b0;
    ready <= 1'b0;
    clear_records();
    clear_stream();

    if (!$value$plusargs("cells=%s", path)) $fatal(1, "no cell file: give +cells=PATH");
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    load_cells(path);
    random_state = 64'(seed);

    // power-on, host reset first
    wait_cycles(4);
    rst_n = 1'b1;
    wait_cycles(3);
    ready = 1'b1;
    finish_startup();

    // a second start-up with rst_n left high
    wait_cycles(5);
    ready = 1'b1;
    finish_startup();

    // ready glitch during the evaluations
    wait_cycles(5);
    ready = 1'b1;
    wait_cycles(40);
    ready = 1'b0;
    wait_cycles(2);
    ready = 1'b1;
    finish_startup();

    // ready glitch in the middle of the stream, after three words
    wait_cycles(5);
    ready = 1'b1;
    wait_cycles(STREAM_EDGE + 3);
    ready = 1'b0;
    wait_cycles(1);
    ready = 1'b1;
    finish_startup();

    // host reset during an evaluation, which also clears the request and drops ready
    wait_cycles(3);
    ready = 1'b1;
    wait_cycles(25);
    rst_n = 1'b0;
    wait_cycles(1);
    ready = 1'b0;
    wait_cycles(3);
    rst_n = 1'b1;
    wait_cycles(2);
    ready = 1'b1;
    finish_startup();

    // glitches inside the reset synchroniser and during the settle
    wait_cycles(4);
    ready = 1'b1;
    wait_cycles(1);
    ready = 1'b0;
    wait_cycles(1);
    ready = 1'b1;
    wait_cycles(6);
    ready = 1'b0;
    wait_cycles(2);
    ready = 1'b1;
    finish_startup();

    // rst_n cycled while the domain is dark
    rst_n = 1'b0;
    wait_cycles(2);
    rst_n = 1'b1;
    wait_cycles(2);
    ready = 1'b1;
    finish_startup();

    wait_cycles(2);
    report();
    $finish(0);
  end

  initial begin : watchdog
    repeat (WATCHDOG_CYCLES) @(posedge clk);
    expect_true(0, $sformatf("stimulus still running after %0d cycles", WATCHDOG_CYCLES));
    report();
    $finish(0);
  end

endmodule
