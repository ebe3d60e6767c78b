// Column counter, stop capture, tap decode and digital CDS.

`timescale 1ns / 1ps

module column_logic (
    input  logic        cnt_clk,
    input  logic        rst_n,
    input  logic        row_sync,
    input  logic        qa,
    input  logic        qb,
    input  logic [16:1] q,
    output logic        tdc_rst,
    output logic        arm,
    output logic [10:0] dout,
    output logic        valid,
    output logic        flag,
    output logic        over_range
);

  // ROW PHASES
  // Each conversion counts 64 edges after its start edge, and a stop on the CNT_CLKb edge after
  // the last one is still read. The signal conversion is read on the row's last edge, where the
  // next row's auto-zero starts.
  localparam int unsigned RESET_START = 39;
  localparam int unsigned RESET_READ = 104;
  localparam int unsigned SIGNAL_START = 105;
  localparam int unsigned LAST_PHASE = 169;  // last count edge
  localparam int unsigned FULL_CODE = 2047;

  // The signal conversion's ramp crosses its auto-zero level 42.5 ns before that conversion's start
  // edge, and the reset conversion's 24 ns after its own, so the signal code is short by 133 LSB.
  // That keeps the reset code and the whole 11-bit range inside one window of 64 counts.
  localparam int CDS_OFFSET = 133;

  logic [7:0]  phase;
  logic        running;
  logic        settled;  // one row has completed since reset
  logic [6:0]  count;  // coarse count k, 0 to 64
  logic        stopped;
  logic        half;
  logic signed [12:0] reset_code;
  logic        reset_full;
  logic        reset_over;

  // PHASE OF THIS EDGE
  // The edge after the last count edge reads the signal conversion whatever row_sync does there,
  // so that a row of 169 clocks is read too.
  logic [7:0] edge_phase;
  logic       wrap;

  always_comb begin
    wrap = running && phase == LAST_PHASE;
    if (row_sync)
      edge_phase = 8'd1;
    else if (!running || wrap)
      edge_phase = 8'd0;
    else
      edge_phase = phase + 8'd1;
  end

  // EDGE CLASSES
  logic start_edge;
  logic count_edge;
  logic reset_read;
  logic signal_read;
  logic arm_next;

  always_comb begin
    start_edge = running && (edge_phase == RESET_START || edge_phase == SIGNAL_START);
    count_edge = running && ((edge_phase > RESET_START && edge_phase < RESET_READ) ||
                             (edge_phase > SIGNAL_START && edge_phase <= LAST_PHASE));
    reset_read = running && edge_phase == RESET_READ;
    signal_read = wrap;
    arm_next = running && edge_phase >= RESET_START && edge_phase != RESET_READ;
  end

  // STOP CAPTURE AND CODE
  // A stop is taken from qa and qb as sampled before this edge, so the edge that caused it was already counted.
  logic        seen;
  logic        stop_known;
  logic        half_known;
  logic [4:0]  ones;
  logic signed [12:0] code;
  logic        code_over;
  logic        code_full;

  always_comb begin
    seen = (count_edge || reset_read || signal_read) && !stopped && (qa || qb);
    stop_known = stopped || seen;
    half_known = seen ? (qb && !qa) : half;

    ones = '0;
    for (int i = 1; i <= 16; i++)
      ones = ones + {4'd0, q[i]};

    code_over = !stop_known;
    code_full = ones == 5'd16;
    if (code_over)
      code = 13'(FULL_CODE);
    else
      code = $signed({1'b0, count, 5'd0}) + $signed({8'd0, half_known, 4'd0}) - $signed({8'd0, ones});
  end

  // CDS DIFFERENCE
  // A conversion with no stop reads full scale, so a saturated pixel is never darker than one
  // just inside the range.
  logic signed [13:0] difference;
  logic [10:0]        dout_next;

  assign difference = code - reset_code + 14'(CDS_OFFSET);
  assign dout_next = code_over || reset_over ? 11'(FULL_CODE) :
                     difference < 0 ? 11'd0 :
                     difference > $signed(14'(FULL_CODE)) ? 11'(FULL_CODE) : difference[10:0];

  // REGISTERS
  always_ff @(posedge cnt_clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= '0;
      running <= 1'b0;
      settled <= 1'b0;
      count <= '0;
      stopped <= 1'b0;
      half <= 1'b0;
      reset_code <= '0;
      reset_full <= 1'b0;
      reset_over <= 1'b0;
      arm <= 1'b0;
      tdc_rst <= 1'b1;
      dout <= '0;
      valid <= 1'b0;
      flag <= 1'b0;
      over_range <= 1'b0;
    end else begin
      phase <= edge_phase;
      if (row_sync)
        running <= 1'b1;
      else if (wrap)
        running <= 1'b0;
      arm <= arm_next;
      tdc_rst <= !arm_next;

      if (start_edge) begin
        count <= '0;
        stopped <= 1'b0;
        half <= 1'b0;
      end else if (seen) begin
        stopped <= 1'b1;
        half <= qb && !qa;
      end else if (count_edge && !stopped) begin
        count <= count + 7'd1;
      end

      if (reset_read) begin
        reset_code <= code;
        reset_full <= code_full;
        reset_over <= code_over;
      end

      if (signal_read) begin
        dout <= dout_next;
        flag <= code_full || reset_full;
        over_range <= code_over || reset_over;
        valid <= settled;
        settled <= 1'b1;
      end
    end
  end

endmodule
