Edge codes with the flip 50 ps before a CNT_CLK and a CNT_CLKb edge

* SUPPLIES AND BIAS
* vctrl and the down-shifter delay per corner, keyed on the corner's vddl. The delays were read from
* this testbench's own start crossings at each corner, one for each row, because the down-shifter is
* up to 20 ps slower in the first row's signal conversion than in the second's.
.param vc={vddl < 1.14 ? 0.7542 : (vddl > 1.26 ? 0.6280 : 0.6620)}
.param dds1={vddl < 1.14 ? 941p : (vddl > 1.26 ? 658p : 770p)}
.param dds2={vddl < 1.14 ? 928p : (vddl > 1.26 ? 654p : 758p)}
Vvdd vdda 0 pwl(0 0 1n {vdd})
Vvddl vddl 0 pwl(0 0 1n {vddl})
Vctrl vctrl_src 0 {vc}
Rctrl vctrl_src vctrl 10k
Cctrl vctrl 0 50f

* FLIP TIMES AT THE CHAIN INPUT
* Two rows. Each reset conversion flips 4.25 ns after a CNT_CLK edge, as a reference in the middle of
* a code, so that its own rounding stays near half an LSB. The first row's signal conversion flips
* 50 ps before the CNT_CLK edge at 2016 ns, the second row's 50 ps before the CNT_CLKb edge at 4760 ns.
.param rst1=804.25n sig1={2016n-50p} rst2={2736n+804.25n} sig2={4760n-50p}

* COMPARATOR OUTPUT
* Rail-to-rail edges of 2 ns through the output stage resistance. Each row starts flipped, the dip
* un-flips it, and it falls again at the end of each conversion.
Vin in_src 0 pwl(0 0 1n {vdd} 610n {vdd} 612n 0
+ {rst1-dds1} 0 {rst1-dds1+2n} {vdd} 1664n {vdd} 1666n 0 {sig1-dds1} 0 {sig1-dds1+2n} {vdd}
+ {2736n+610n} {vdd} {2736n+612n} 0 {rst2-dds2} 0 {rst2-dds2+2n} {vdd} {2736n+1664n} {vdd} {2736n+1666n} 0
+ {sig2-dds2} 0 {sig2-dds2+2n} {vdd} {2736n+2720n} {vdd} {2736n+2722n} 0)
Rin in_src in 5k

* CLOCKS AND ROW CONTROL
Vclk clk_src 0 pulse(0 {vddl} 15.95n 100p 100p 7.9n 16n)
Rclk clk_src cnt_clk 500
Vclkb clkb_src 0 pulse({vddl} 0 15.95n 100p 100p 7.9n 16n)
Rclkb clkb_src cnt_clkb 500
Vsync sync_src 0 pwl(0 0 4n 0 4.1n {vddl} 20n {vddl} 20.1n 0 2740n 0 2740.1n {vddl} 2756n {vddl} 2756.1n 0)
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

* reltol 1e-3, as in the column testbench. d_cosim cannot restart after a reset, so both cases run
* in one transient.
.options reltol=1e-3
.tran 1n 5485n
.csparam vhalf={vddl/2} sig1={sig1} sig2={sig2}

.control
save in start cnt_clk cnt_clkb qa qb d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 flag valid
run

* CASES
foreach row 1 2
  if $row eq 1
    let from_rst = 700e-9
    let from_sig = 1700e-9
    let tread = 2744e-9
    let edge_at = sig1 + 50e-12
  else
    let from_rst = 3400e-9
    let from_sig = 4440e-9
    let tread = 5480e-9
    let edge_at = sig2 + 50e-12
  end
  meas tran trst when v(start)=vhalf rise=1 from=$&from_rst
  meas tran tsig when v(start)=vhalf rise=1 from=$&from_sig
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
  let flag_set = flag_level gt vhalf
  let ideal = (tsig - trst - 1056e-9)/0.5e-9
  let code_error = abs(dout - ideal)
  let lead = (edge_at - tsig)*1e12
  echo "code_error_lsb = $&code_error"
  echo "dout_row$row = $&dout"
  echo "ideal_row$row = $&ideal"
  echo "flag_row$row = $&flag_set"
  echo "lead_ps_row$row = $&lead"
end

rusage time tranpoints
.endc
.end
