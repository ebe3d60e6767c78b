// Reset test of the column logic: every output bit known once rst_n is asserted.

`timescale 1ps / 1ps

module column_logic_reset_tb;

  // TIMING
  localparam longint PERIOD = 16000;  // CNT_CLK, ps
  localparam longint HALF = 8000;
  localparam longint RESET_ASSERT = 40000;  // after two edges with every input unknown
  localparam longint INPUTS_KNOWN = 72000;  // two more edges inside reset with inputs unknown
  localparam longint RESET_RELEASE = 85000;
  localparam int FIRST_ROW_EDGE = 7;
  localparam int ROW_CLOCKS = 170;
  localparam int ROWS = 3;
  localparam int SECOND_RESET_PHASE = 140;  // inside the third row's signal conversion
  localparam int LAST_CHECK_EDGE = FIRST_ROW_EDGE + ROWS * ROW_CLOCKS + 8;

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

  function automatic longint edge_time(input int edge_index);
    return longint'(edge_index) * PERIOD;
  endfunction

  function automatic longint phase_time(input int row, input int phase);
    return edge_time(FIRST_ROW_EDGE + row * ROW_CLOCKS + phase - 1);
  endfunction

  // CLOCK
  // Unknown for the first half period. The first two rising edges come with rst_n and every
  // input unknown.
  initial begin
    cnt_clk = 1'bx;
    #(HALF) cnt_clk = 1'b0;
    forever #(HALF) cnt_clk = ~cnt_clk;
  end

  // RESET AND ROW SYNC
  // The third row is cut by a second reset inside its signal conversion.
  initial begin
    rst_n = 1'bx;
    row_sync = 1'bx;
    #(RESET_ASSERT) rst_n = 1'b0;
    #(INPUTS_KNOWN - RESET_ASSERT) row_sync = 1'b0;
    #(RESET_RELEASE - INPUTS_KNOWN) rst_n = 1'b1;
    for (int row = 0; row < ROWS; row++) begin
      #(phase_time(row, 1) - 14000 - $time) row_sync = 1'b1;
      #(18000) row_sync = 1'b0;
    end
    #(phase_time(ROWS - 1, SECOND_RESET_PHASE) + 2000 - $time) rst_n = 1'b0;
    #(2 * PERIOD) rst_n = 1'b1;
  end

  // LATCHES
  // Unknown until the inputs are driven, then cleared while tdc_rst is high. Each row stops its
  // reset conversion on CNT_CLK and its signal conversion on CNT_CLKb, so that the outputs move.
  always @(posedge tdc_rst)
    if ($time >= INPUTS_KNOWN) begin
      qa = 1'b0;
      qb = 1'b0;
      q = '0;
    end

  initial begin
    qa = 1'bx;
    qb = 1'bx;
    q = 'x;
    #(INPUTS_KNOWN) begin
      qa = 1'b0;
      qb = 1'b0;
      q = '0;
    end
    for (int row = 0; row < ROWS; row++) begin
      #(phase_time(row, 39) + 8 * HALF - 250 - $time) q = 16'h007f;
      #(250 + 300) qa = 1'b1;
      #(phase_time(row, 105) + 51 * HALF - 200 - $time) q = 16'h01ff;
      #(200 + 300) qb = 1'b1;
    end
  end

  // CHECKS
  // Just after rst_n falls, then 1 ns after every CNT_CLK edge to the end.
  int checks;
  int unknown_outputs;

  task automatic check_outputs();
    logic [15:0] outputs;
    int          unknown;

    outputs = {tdc_rst, arm, dout, valid, flag, over_range};
    unknown = 0;
    for (int bit_index = 0; bit_index < 16; bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
        unknown++;
    checks++;
    if (unknown != 0) begin
      unknown_outputs += unknown;
      $display("UNKNOWN at %0d ps: tdc_rst %b arm %b dout %b valid %b flag %b over_range %b", $time, tdc_rst,
               arm, dout, valid, flag, over_range);
    end
  endtask

  initial begin
    checks = 0;
    unknown_outputs = 0;
    #(RESET_ASSERT + 1);
    check_outputs();
    for (int edge_index = RESET_ASSERT / PERIOD + 1; edge_index <= LAST_CHECK_EDGE; edge_index++) begin
      #(edge_time(edge_index) + 1000 - $time);
      check_outputs();
    end
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
