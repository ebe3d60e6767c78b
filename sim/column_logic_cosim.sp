.subckt column_logic_cosim cnt_clk row_sync rst_n qa qb q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 tdc_rst arm d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid flag over_range vddd vssd supply={vddl}

* INPUT PIN LOADS
* Pin A of sg13g2_buf_1, the cell that the flow places at every input port but the clock (kit
* Liberty: 2.12 to 2.45 fF over the corners, rise_capacitance_range up to 2.66 fF).
Cin_row_sync row_sync vssd 2.6f
Cin_rst_n rst_n vssd 2.6f
Cin_qa qa vssd 2.6f
Cin_qb qb vssd 2.6f
Cin_q16 q16 vssd 2.6f
Cin_q15 q15 vssd 2.6f
Cin_q14 q14 vssd 2.6f
Cin_q13 q13 vssd 2.6f
Cin_q12 q12 vssd 2.6f
Cin_q11 q11 vssd 2.6f
Cin_q10 q10 vssd 2.6f
Cin_q9 q9 vssd 2.6f
Cin_q8 q8 vssd 2.6f
Cin_q7 q7 vssd 2.6f
Cin_q6 q6 vssd 2.6f
Cin_q5 q5 vssd 2.6f
Cin_q4 q4 vssd 2.6f
Cin_q3 q3 vssd 2.6f
Cin_q2 q2 vssd 2.6f
Cin_q1 q1 vssd 2.6f

* COUNTER CLOCK
* The registers take CNT_CLK as digital events 40 ps after the analog clock's mid-supply crossings,
* about one kit buffer's delay at tt, written beside the deck from its own clock source by
* benches/clock.py. Bridging the analog clock at each of its edges cost a quarter of a row's time
* points. The analog CNT_CLK still drives the stop generator, and qa's hold against a later routed
* clock is the flow's check.
Aclock [cnt_clk_digital] counter_clock
.model counter_clock d_source(input_file="cnt_clk_events.txt")

* INPUT BRIDGES
* Both thresholds sit at half the supply, so no input is ever unknown.
Ainputs [row_sync rst_n qa qb q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1]
+ [row_sync_digital rst_n_digital qa_digital qb_digital q16_digital q15_digital q14_digital q13_digital q12_digital q11_digital q10_digital q9_digital q8_digital q7_digital q6_digital q5_digital q4_digital q3_digital q2_digital q1_digital] logic_in
.model logic_in adc_bridge in_low={supply/2} in_high={supply/2} rise_delay=1p fall_delay=1p

* LOGIC
Alogic [cnt_clk_digital row_sync_digital rst_n_digital qa_digital qb_digital q16_digital q15_digital q14_digital q13_digital q12_digital q11_digital q10_digital q9_digital q8_digital q7_digital q6_digital q5_digital q4_digital q3_digital q2_digital q1_digital]
+ [tdc_rst_digital arm_digital d10_digital d9_digital d8_digital d7_digital d6_digital d5_digital d4_digital d3_digital d2_digital d1_digital d0_digital valid_digital flag_digital over_range_digital] column_logic_vvp
* The logic runs only on accepted time steps (irreversible), since Icarus cannot step back. An
* output delay shorter than the 0.5 ns step limit made the solver cut an accepted step back to the
* new output, and a failed retry there left it behind the co-simulator's time (a time reversal in
* Icarus). With 500 ps, about a routed clock tree and flip-flop, every output lies ahead of the step.
.model column_logic_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/column_logic.vvp"] delay=500p irreversible=1

* OUTPUT BRIDGES
Aoutputs [tdc_rst_digital arm_digital d10_digital d9_digital d8_digital d7_digital d6_digital d5_digital d4_digital d3_digital d2_digital d1_digital d0_digital valid_digital flag_digital over_range_digital]
+ [tdc_rst_bridged arm_bridged d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid flag over_range] logic_out
.model logic_out dac_bridge out_low=0 out_high={supply} t_rise=20p t_fall=20p

* LATCH CONTROL BUFFERS
Xout_tdc_rst tdc_rst tdc_rst_bridged vddd vssd sg13g2_buf_1
Xout_arm arm arm_bridged vddd vssd sg13g2_buf_1
.ends
