Short conversions of the TDC, one flip near a clock edge in each

* SUPPLIES AND BIAS
Vvdd vdda 0 pwl(0 0 1n {vdd})
Vvddl vddl 0 pwl(0 0 1n {vddl})
Vctrl vctrl_src 0 pwl(0 0 1n {vctrl_set})
Rctrl vctrl_src vctrl 1k
* The DLL's output, 1 kOhm and its filter capacitor. A 10 kOhm node with no capacitor stalled
* the solver at some comparator flips.
XCctrl vctrl 0 cap_cmim w=20u l=20u

* COMPARATOR OUTPUT
* Vin comes from benches/edge.py. Every conversion is 64 ns from its base B = 32 ns + 64 ns j.
* The comparator un-flips at B, the stop generator is armed at the CNT_CLK edge at B + 16 ns, the
* flip comes near the CNT_CLKb edge at B + 40 ns or the CNT_CLK edge at B + 48 ns, the bits are read
* at B + 63 ns, and tdc_rst clears the latches at the next base.
Rin in_src in 5k

* CLOCKS AND LATCH CONTROL
Vclk clk_src 0 pulse(0 {vddl} 15.95n 100p 100p 7.9n 16n)
Rclk clk_src cnt_clk 500
Vclkb clkb_src 0 pulse({vddl} 0 15.95n 100p 100p 7.9n 16n)
Rclkb clkb_src cnt_clkb 500
Varm arm_drive 0 pulse(0 {vddl} 47.99n 20p 20p 47.98n 64n)
Vrst rst_drive 0 pulse({vddl} 0 47.99n 20p 20p 47.98n 64n)

* COLUMN TDC
* The blocks come first and in the row's order, so that a mismatch sample draws the same devices
* here as in the row.
Xds in start vddl 0 downshifter
Xchain start vctrl tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 vddl 0 delay_chain
Xlatch tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 start arm tdc_rst cnt_clk cnt_clkb
+ q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 qa qb vddl 0 tap_latches

* LOGIC BUFFERS
* arm and tdc_rst reach the latches through kit buffers, as they leave the logic.
Xarm arm arm_drive vddl 0 sg13g2_buf_1
Xrst tdc_rst rst_drive vddl 0 sg13g2_buf_1
Xbclk lclk cnt_clk vddl 0 sg13g2_buf_1

* LOGIC INPUT LOADS
* Pin A of sg13g2_buf_1, the flow's buffer at every input port (kit Liberty, up to 2.66 fF)
Cqa qa 0 2.6f
Cqb qb 0 2.6f
Cq16 q16 0 2.6f
Cq15 q15 0 2.6f
Cq14 q14 0 2.6f
Cq13 q13 0 2.6f
Cq12 q12 0 2.6f
Cq11 q11 0 2.6f
Cq10 q10 0 2.6f
Cq9 q9 0 2.6f
Cq8 q8 0 2.6f
Cq7 q7 0 2.6f
Cq6 q6 0 2.6f
Cq5 q5 0 2.6f
Cq4 q4 0 2.6f
Cq3 q3 0 2.6f
Cq2 q2 0 2.6f
Cq1 q1 0 2.6f

* reltol 1e-3, as in the row. The comparator edges carry a corner every 50 ps, which holds the time
* step near each flip, so that a crossing does not move with the history of the step size. The step
* is held under 100 ps throughout, because with 1 ns steps a closed latch was seen to flip to its
* other state when its tap rose behind it, which a 100 ps step or reltol 1e-4 does not show.
.options method=gear reltol=1e-3
.csparam vhalf={vddl/2} count={count}

.control
save in start xchain.rstop tap16 tap15 tap1 xlatch.stopb cnt_clk cnt_clkb qa qb q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1
let tstop = 32e-9 + 64e-9*count
tran 100p $&tstop

* CONVERSIONS
* A crossing that never came reads -1.
let j = 0
while j lt count
  let base = 32e-9 + 64e-9*j
  let after_unflip = base + 10e-9
  let after_arm = base + 17e-9
  let at_clkb = base + 39e-9
  let at_clk = base + 47e-9
  let at_clkb_late = base + 55e-9
  let read_at = base + 63e-9
  let t_start = -1
  let t_rstop = -1
  let t_qa = -1
  let t_qb = -1
  let t_stopb = -1
  let t_edge40 = -1
  let t_edge48 = -1
  let t_edge56 = -1
  meas tran t_start when v(start)=vhalf rise=1 from=$&after_unflip
  meas tran t_rstop when v(xchain.rstop)=vhalf rise=1 from=$&after_unflip
  meas tran high_qa max v(qa) from=$&after_arm to=$&read_at
  meas tran high_qb max v(qb) from=$&after_arm to=$&read_at
  meas tran low_stopb min v(xlatch.stopb) from=$&after_arm to=$&read_at
  if high_qa gt vhalf
    meas tran t_qa when v(qa)=vhalf rise=1 from=$&after_arm
  end
  if high_qb gt vhalf
    meas tran t_qb when v(qb)=vhalf rise=1 from=$&after_arm
  end
  if low_stopb lt vhalf
    meas tran t_stopb when v(xlatch.stopb)=vhalf fall=1 from=$&after_arm
  end
  meas tran t_edge40 when v(cnt_clkb)=vhalf rise=1 from=$&at_clkb
  meas tran t_edge48 when v(cnt_clk)=vhalf rise=1 from=$&at_clk
  meas tran t_edge56 when v(cnt_clkb)=vhalf rise=1 from=$&at_clkb_late
  meas tran level_qa find v(qa) at=$&read_at
  meas tran level_qb find v(qb) at=$&read_at
  let ones = 0
  foreach b 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
    meas tran level find v(q$b) at=$&read_at
    if level gt vhalf
      let ones = ones + 1
    end
  end
  let bit_qa = level_qa gt vhalf
  let bit_qb = level_qb gt vhalf
  echo "conversion $&j $&t_start $&t_rstop $&t_qa $&t_qb $&t_stopb $&t_edge40 $&t_edge48 $&t_edge56 $&bit_qa $&bit_qb $&ones"
  let j = j + 1
end

rusage time tranpoints
.endc
.end
