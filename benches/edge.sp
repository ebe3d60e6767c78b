Edge codes with the flip 50 ps before a CNT_CLK and a CNT_CLKb edge

* SUPPLIES AND BIAS
* vctrl is searched at the corner by benches/edge.py before the row.
Vvdd vdda 0 pwl(0 0 1n {vdd})
Vvddl vddl 0 pwl(0 0 1n {vddl})
Vctrl vctrl_src 0 pwl(0 0 1n {vctrl_set})
Rctrl vctrl_src vctrl 1k
* The DLL's output, 1 kOhm and its filter capacitor. A 10 kOhm node with no capacitor stalled
* the solver at some comparator flips.
XCctrl vctrl 0 cap_cmim w=20u l=20u

* COMPARATOR OUTPUT
* Two rows of 170 clocks, 2720 ns apart. Vin comes from benches/edge.py, which places each signal
* flip 50 ps before its clock edge at the latches, from the down-shifter delay of a short run at the
* corner: the CNT_CLK edge at 2016 ns in the first row, the CNT_CLKb edge at 4760 ns in the second.
* Each reset conversion flips 4.25 ns after a CNT_CLK edge, mid-code, so that its own rounding stays
* near half an LSB. Rail-to-rail edges of 2 ns through the output stage resistance.
Rin in_src in 5k

* CLOCKS AND ROW CONTROL
* row_sync marks each row's first edge. The logic reads each row on its last edge.
Vclk clk_src 0 pulse(0 {vddl} 15.95n 100p 100p 7.9n 16n)
Rclk clk_src cnt_clk 500
Vclkb clkb_src 0 pulse({vddl} 0 15.95n 100p 100p 7.9n 16n)
Rclkb clkb_src cnt_clkb 500
Vsync sync_src 0 pwl(0 0 4n 0 4.1n {vddl} 20n {vddl} 20.1n 0 2724n 0 2724.1n {vddl} 2740n {vddl} 2740.1n 0)
Rsync sync_src row_sync 1k
Vrstn rstn_src 0 pwl(0 0 3n 0 3.1n {vddl})
Rrstn rstn_src rst_n 1k

* COLUMN TDC AND LOGIC
Xds in start vddl 0 downshifter
Xchain start vctrl tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 vddl 0 delay_chain
Xlatch tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 start arm tdc_rst cnt_clk cnt_clkb
+ q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 qa qb vddl 0 tap_latches
Xlogic cnt_clk row_sync rst_n qa qb q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 tdc_rst arm
+ d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid flag over_range vddl 0 column_logic_cosim
.include sim/column_logic_cosim.sp

* reltol 1e-4 and a 0.5 ns step limit, as in the column testbench. The comparator edges carry a corner every 50 ps, which
* holds the time step fine over each flip. d_cosim cannot restart after a reset, so both cases run
* in one transient.
.options method=gear reltol=1e-4
.tran 1n 5450n 0 0.5n
.csparam vhalf={vddl/2} cds_offset={cds_offset}

.control
save in start cnt_clk cnt_clkb qa qb d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 flag valid
run

* CASES
* Row 1 is read on its last edge (2720 ns), row 2 on its own (5440 ns). The logic adds cds_offset,
* the signal ramp's lead in a column row, to every difference of the two codes.
foreach row 1 2
  if $row eq 1
    let from_rst = 700e-9
    let from_sig = 1700e-9
    let from_edge = 2015e-9
    let tread = 2728e-9
  else
    let from_rst = 3420e-9
    let from_sig = 4420e-9
    let from_edge = 4759e-9
    let tread = 5448e-9
  end
  let between = -1
  let lead = -1
  meas tran between trig v(start) val=vhalf rise=1 td=$&from_rst targ v(start) val=vhalf rise=1 td=$&from_sig
  if $row eq 1
    meas tran lead trig v(start) val=vhalf rise=1 td=$&from_sig targ v(cnt_clk) val=vhalf rise=1 td=$&from_edge
  else
    meas tran lead trig v(start) val=vhalf rise=1 td=$&from_sig targ v(cnt_clkb) val=vhalf rise=1 td=$&from_edge
  end
  let dout = 0
  let weight = 1
  foreach b 0 1 2 3 4 5 6 7 8 9 10
    meas tran bit_level find v(d$b) at=$&tread
    if bit_level gt vhalf
      let dout = dout + weight
    end
    let weight = 2*weight
  end
  meas tran flag_level find v(flag) at=$&tread
  meas tran valid_level find v(valid) at=$&tread
  let flag_set = flag_level gt vhalf
  let valid_set = valid_level gt vhalf
  if between lt 0 or lead lt -1e-9
    echo "error: row $row lost a start or clock crossing"
  else
    let ideal = (between - 1056e-9)/0.5e-9 + cds_offset
    let code_error = abs(dout - ideal)
    let lead_ps = lead*1e12
    echo "code_error_lsb = $&code_error"
    echo "dout_row$row = $&dout"
    echo "ideal_row$row = $&ideal"
    echo "flag_row$row = $&flag_set"
    echo "valid_row$row = $&valid_set"
    echo "lead_ps_row$row = $&lead_ps"
  end
end

rusage time tranpoints
.endc
.end
