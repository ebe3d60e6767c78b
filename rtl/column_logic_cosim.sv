// Flat port vectors around the column logic for d_cosim.

`timescale 1ns / 1ps

module column_logic_cosim (
    input  logic [20:0] inputs,  // cnt_clk row_sync rst_n qa qb q16 .. q1
    output logic [15:0] outputs  // tdc_rst arm d10 .. d0 valid flag over_range
);

  logic cnt_clk, row_sync, rst_n, qa, qb;
  logic [16:1] q;
  logic tdc_rst, arm, valid, flag, over_range;
  logic [10:0] dout;

  assign {cnt_clk, row_sync, rst_n, qa, qb, q} = inputs;
  assign outputs = {tdc_rst, arm, dout, valid, flag, over_range};

  column_logic logic_core (
      .cnt_clk(cnt_clk),
      .rst_n(rst_n),
      .row_sync(row_sync),
      .qa(qa),
      .qb(qb),
      .q(q),
      .tdc_rst(tdc_rst),
      .arm(arm),
      .dout(dout),
      .valid(valid),
      .flag(flag),
      .over_range(over_range)
  );

endmodule
