// Self-checking testbench of the column logic, driven by rows that the error model writes.

`timescale 1ps / 1ps

module column_logic_tb;

  // ROW TIMING
  localparam longint PERIOD = 16000;  // CNT_CLK, ps
  localparam longint HALF = 8000;
  localparam int FIRST_EDGE = 2;  // phase 1 of the first row
  localparam int RESET_START = 39;
  localparam int RESET_READ = 104;
  localparam int SIGNAL_START = 105;
  localparam int SIGNAL_READ = 170;
  localparam int LAST_EDGE = 129;
  localparam longint POWER_UP_RESET = 5000;
  localparam longint SYNC_LEAD = 14000;  // row_sync around phase 1, as the row testbenches drive it
  localparam longint SYNC_HOLD = 4000;
  localparam longint SAMPLE = 1000;  // control outputs after an edge
  localparam longint SETUP = 1;  // the stop flip-flops take arm just before their edge
  localparam longint READ_DELAY = 4000;
  localparam int ROWS_MAX = 256;

  // DEVICE
  logic        cnt_clk;
  logic        rst_n;
  logic        row_sync;
  logic        qa;
  logic        qb;
  logic [16:1] q;
  logic        tdc_rst;
  logic        arm;
  logic [10:0] dout;
  logic        valid;
  logic        flag;
  logic        over_range;

  column_logic dut (.*);

  // VECTORS
  reg [8*24-1:0] label [ROWS_MAX];
  int          clocks [ROWS_MAX];
  int          reset_phase [ROWS_MAX];
  int          stop_edge [ROWS_MAX][2];
  longint      stop_ps [ROWS_MAX][2];
  longint      other_ps [ROWS_MAX][2];
  logic [16:1] taps [ROWS_MAX][2];
  longint      settle_ps [ROWS_MAX][2];
  int          expected_dout [ROWS_MAX];
  logic        expected_valid [ROWS_MAX];
  logic        expected_flag [ROWS_MAX];
  logic        expected_over [ROWS_MAX];
  int          row_edge [ROWS_MAX];
  int          rows;
  logic        loaded;

  task automatic fatal(input string message);
    $display("error: %0s", message);
    $finish(0);
  endtask

  function automatic bit clock_fits(input reg [8*4-1:0] clock, input int edge_index);
    if (edge_index == 0)
      return clock == "-";
    return clock == (edge_index % 2 ? "b" : "a");
  endfunction

  initial begin : load
    reg [8*1024-1:0] path;
    reg [8*512-1:0]  text;
    reg [8*4-1:0]    clock_rst, clock_sig;
    int              edge_rst, edge_sig;
    longint          stop_rst, stop_sig, other_rst, other_sig, settle_rst, settle_sig;
    logic [16:1]     taps_rst, taps_sig;
    int              file;
    int              found;
    int              valid_bit, flag_bit, over_bit;

    loaded = 1'b0;
    rows = 0;
    if (!$value$plusargs("vectors=%s", path))
      fatal("no +vectors= file given");
    file = $fopen(path, "r");
    if (file == 0)
      fatal("cannot open the vectors file");

    while ($fgets(text, file)) begin
      if (rows == ROWS_MAX)
        fatal("more rows than the testbench holds");
      found = $sscanf(text, "%s %d %d %s %d %d %d %h %d %s %d %d %d %h %d %d %d %d %d",
                      label[rows], clocks[rows], reset_phase[rows],
                      clock_rst, edge_rst, stop_rst, other_rst, taps_rst, settle_rst,
                      clock_sig, edge_sig, stop_sig, other_sig, taps_sig, settle_sig,
                      expected_dout[rows], valid_bit, flag_bit, over_bit);
      if (found != 19)
        fatal($sformatf("vectors line %0d is garbled", rows + 1));
      if (!clock_fits(clock_rst, edge_rst) || !clock_fits(clock_sig, edge_sig) ||
          edge_rst < 0 || edge_rst > LAST_EDGE || edge_sig < 0 || edge_sig > LAST_EDGE)
        fatal($sformatf("vectors line %0d has a stop that fits no clock edge", rows + 1));
      stop_edge[rows][0] = edge_rst;
      stop_edge[rows][1] = edge_sig;
      stop_ps[rows][0] = stop_rst;
      stop_ps[rows][1] = stop_sig;
      other_ps[rows][0] = other_rst;
      other_ps[rows][1] = other_sig;
      taps[rows][0] = taps_rst;
      taps[rows][1] = taps_sig;
      settle_ps[rows][0] = settle_rst;
      settle_ps[rows][1] = settle_sig;
      if (clocks[rows] < SIGNAL_READ - 1 || reset_phase[rows] < 0 || reset_phase[rows] > clocks[rows] - 4)
        fatal($sformatf("vectors line %0d has a row length or reset phase out of range", rows + 1));
      expected_valid[rows] = valid_bit[0];
      expected_flag[rows] = flag_bit[0];
      expected_over[rows] = over_bit[0];
      row_edge[rows] = rows == 0 ? FIRST_EDGE : row_edge[rows - 1] + clocks[rows - 1];
      rows++;
    end
    $fclose(file);
    if (rows == 0)
      fatal("the vectors file holds no rows");
    loaded = 1'b1;
  end

  function automatic longint at(input int row, input int phase);
    return longint'(row_edge[row] + phase - 1) * PERIOD;
  endfunction

  function automatic int count_start(input int conversion);
    return conversion == 0 ? RESET_START : SIGNAL_START;
  endfunction

  task automatic wait_until(input longint time_ps);
    if (time_ps < $time)
      fatal($sformatf("event at %0d ps lies before %0d ps", time_ps, $time));
    #(time_ps - $time);
  endtask

  // CLOCK
  // Rising edges at multiples of 16 ns, as in the row testbenches.
  initial begin
    cnt_clk = 1'b0;
    #(HALF);
    forever #(HALF) cnt_clk = ~cnt_clk;
  end

  // RESET
  initial begin
    rst_n = 1'b0;
    #(POWER_UP_RESET) rst_n = 1'b1;
    wait (loaded);
    for (int row = 0; row < rows; row++)
      if (reset_phase[row] != 0) begin
        wait_until(at(row, reset_phase[row]) + 2000);
        rst_n = 1'b0;
        wait_until(at(row, reset_phase[row] + 2) + 2000);
        rst_n = 1'b1;
      end
  end

  // ROW SYNC
  initial begin
    row_sync = 1'b0;
    wait (loaded);
    for (int row = 0; row < rows; row++) begin
      wait_until(at(row, 1) - SYNC_LEAD);
      row_sync = 1'b1;
      wait_until(at(row, 1) + SYNC_HOLD);
      row_sync = 1'b0;
    end
  end

  // TAP LATCHES AND STOP GENERATOR
  // Both are held clear while tdc_rst is high, and what is not cleared stays set. Each stop
  // flip-flop sets on its own clock's edges once it sees arm high and tdc_rst low just before one,
  // so the other flip-flop follows one half period after the stop.
  always @(posedge tdc_rst) begin
    qa = 1'b0;
    qb = 1'b0;
    q = '0;
  end

  task automatic set_stop(input int edge_index, input longint edge_time, input longint delay);
    logic enabled;

    wait_until(edge_time - SETUP);
    enabled = arm === 1'b1 && tdc_rst === 1'b0;
    wait_until(edge_time + delay);
    if (enabled && tdc_rst === 1'b0) begin
      if (edge_index % 2)
        qb = 1'b1;
      else
        qa = 1'b1;
    end
  endtask

  initial begin : stops
    qa = 1'b0;
    qb = 1'b0;
    wait (loaded);
    for (int row = 0; row < rows; row++)
      for (int conversion = 0; conversion < 2; conversion++)
        if (stop_edge[row][conversion] != 0)
          set_stop(stop_edge[row][conversion],
                   at(row, count_start(conversion)) + stop_edge[row][conversion] * HALF, stop_ps[row][conversion]);
  end

  initial begin : following_stops
    wait (loaded);
    for (int row = 0; row < rows; row++)
      for (int conversion = 0; conversion < 2; conversion++)
        if (stop_edge[row][conversion] != 0)
          set_stop(stop_edge[row][conversion] + 1,
                   at(row, count_start(conversion)) + (stop_edge[row][conversion] + 1) * HALF,
                   other_ps[row][conversion]);
  end

  initial begin : latches
    q = '0;
    wait (loaded);
    for (int row = 0; row < rows; row++)
      for (int conversion = 0; conversion < 2; conversion++)
        if (taps[row][conversion] != 0) begin
          wait_until(at(row, count_start(conversion)) + stop_edge[row][conversion] * HALF + settle_ps[row][conversion]);
          if (tdc_rst === 1'b0)
            q = q | taps[row][conversion];
        end
  end

  // CHECKS
  // Outputs must hold what the previous read gave, or their reset values after a reset, until
  // this row's read.
  string       failed;
  int          failures;
  logic [10:0] held_dout;
  logic        held_valid;
  logic        held_flag;
  logic        held_over;

  task automatic check_armed(input string moment);
    if (arm !== 1'b1 || tdc_rst !== 1'b0)
      failed = {failed, $sformatf(" arm %b tdc_rst %b %0s, expected 1 0;", arm, tdc_rst, moment)};
  endtask

  task automatic check_clearing(input string moment);
    if (tdc_rst !== 1'b1)
      failed = {failed, $sformatf(" tdc_rst %b %0s, expected 1;", tdc_rst, moment)};
  endtask

  task automatic outputs(input string moment, input logic [10:0] want_dout, input logic want_valid,
                         input logic want_flag, input logic want_over);
    if (dout !== want_dout || valid !== want_valid || flag !== want_flag || over_range !== want_over)
      failed = {failed, $sformatf(" dout %0d valid %b flag %b over_range %b %0s, expected %0d %b %b %b;",
                                  dout, valid, flag, over_range, moment, want_dout, want_valid, want_flag,
                                  want_over)};
  endtask

  initial begin : checks
    longint start;

    failures = 0;
    held_dout = '0;
    held_valid = 1'b0;
    held_flag = 1'b0;
    held_over = 1'b0;
    wait (loaded);
    for (int row = 0; row < rows; row++) begin
      failed = "";
      if (reset_phase[row] == 0) begin
        start = at(row, RESET_START);
        wait_until(start + SAMPLE);
        check_armed("after the reset count start");
        wait_until(start + LAST_EDGE * HALF + SAMPLE);
        check_armed("after the reset conversion's last edge");
        wait_until(at(row, RESET_READ) + SAMPLE);
        check_clearing("after the reset read");
        start = at(row, SIGNAL_START);
        wait_until(start + SAMPLE);
        check_armed("after the signal count start");
        wait_until(start + LAST_EDGE * HALF + SAMPLE);
        check_armed("after the signal conversion's last edge");
      end else begin
        held_dout = '0;
        held_valid = 1'b0;
        held_flag = 1'b0;
        held_over = 1'b0;
      end

      wait_until(at(row, SIGNAL_READ) - SAMPLE);
      outputs("before the read", held_dout, held_valid, held_flag, held_over);
      wait_until(at(row, SIGNAL_READ) + SAMPLE);
      check_clearing("after the signal read");
      wait_until(at(row, SIGNAL_READ) + READ_DELAY);
      outputs("after the read", 11'(expected_dout[row]), expected_valid[row], expected_flag[row],
              expected_over[row]);

      if (failed != "") begin
        failures++;
        $display("FAIL case %0d %0s:%0s", row + 1, label[row], failed);
      end
      held_dout = dout;
      held_valid = valid;
      held_flag = flag;
      held_over = over_range;
    end
    $display("cases = %0d", rows);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
