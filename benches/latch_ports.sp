Port timing of the tap latches into the logic's input buffers

* SUPPLIES AND BIAS
Vvdd vdda 0 pwl(0 0 1n {vdd})
Vvddl vddl 0 pwl(0 0 1n {vddl})
Vctrl vctrl_src 0 pwl(0 0 1n {vctrl_set})
Rctrl vctrl_src vctrl 1k
* The DLL's output, 1 kOhm and its filter capacitor. A 10 kOhm node with no capacitor stalled
* the solver at some comparator flips.
XCctrl vctrl 0 cap_cmim w=20u l=20u

* COMPARATOR OUTPUT
* Vin comes from benches/flow.py. Every conversion is 64 ns from its base B = 32 ns + 64 ns j.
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

* reltol 1e-3 and a 100 ps step limit, as in the edge testbench's short conversions.
.options method=gear reltol=1e-3
.csparam vhalf={vddl/2} vlow={0.2*vddl} vhigh={0.8*vddl} count={count}

.control
save in start cnt_clk cnt_clkb qa qb q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1
let tstop = 32e-9 + 64e-9*count
tran 100p $&tstop

* CONVERSIONS
* A crossing that never came reads -1. The slews are 20 to 80 % rise times, as in the kit's Liberty.
let j = 0
while j lt count
  let base = 32e-9 + 64e-9*j
  let after_unflip = base + 10e-9
  let after_arm = base + 17e-9
  let read_at = base + 63e-9
  let t_start = -1
  meas tran t_start when v(start)=vhalf rise=1 from=$&after_unflip
  let clk_at = base + 31e-9
  let clkb_at = base + 39e-9
  let clk_late = base + 47e-9
  let clkb_late = base + 55e-9
  let t_clk32 = -1
  let t_clkb40 = -1
  let t_clk48 = -1
  let t_clkb56 = -1
  meas tran t_clk32 when v(cnt_clk)=vhalf rise=1 from=$&clk_at
  meas tran t_clkb40 when v(cnt_clkb)=vhalf rise=1 from=$&clkb_at
  meas tran t_clk48 when v(cnt_clk)=vhalf rise=1 from=$&clk_late
  meas tran t_clkb56 when v(cnt_clkb)=vhalf rise=1 from=$&clkb_late

  * FLIP-FLOP OUTPUTS
  let t_qa = -1
  let t_qb = -1
  let slew_q = -1
  foreach port qa qb
    let t_rise = -1
    meas tran high max v($port) from=$&after_arm to=$&read_at
    if high gt vhalf
      meas tran t_rise when v($port)=vhalf rise=1 from=$&after_arm
      let t_low = -1
      let t_high = -1
      meas tran t_low when v($port)=vlow rise=1 from=$&after_arm
      meas tran t_high when v($port)=vhigh rise=1 from=$&after_arm
      if t_low gt 0 and t_high gt t_low and t_high - t_low gt slew_q
        let slew_q = t_high - t_low
      end
    end
    let t_$port = t_rise
  end

  * LATCH OUTPUTS
  * The last crossing of any bit is when the code settles.
  let t_q = -1
  let ones = 0
  foreach b 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
    meas tran high max v(q$b) from=$&after_arm to=$&read_at
    if high gt vhalf
      let t_last = -1
      let t_low = -1
      let t_high = -1
      meas tran t_last when v(q$b)=vhalf cross=LAST from=$&after_arm to=$&read_at
      if t_last gt t_q
        let t_q = t_last
      end
      meas tran t_low when v(q$b)=vlow rise=LAST from=$&after_arm to=$&read_at
      meas tran t_high when v(q$b)=vhigh rise=LAST from=$&after_arm to=$&read_at
      if t_low gt 0 and t_high gt t_low and t_high - t_low gt slew_q
        let slew_q = t_high - t_low
      end
    end
    meas tran level find v(q$b) at=$&read_at
    if level gt vhalf
      let ones = ones + 1
    end
  end
  * Times count from the base, so that six digits keep them to 0.1 ps.
  foreach name t_start t_clk32 t_clkb40 t_clk48 t_clkb56 t_qa t_qb t_q
    if $name gt 0
      let $name = $name - base
    end
  end
  echo "ports $&j $&t_start $&t_clk32 $&t_clkb40 $&t_clk48 $&t_clkb56 $&t_qa $&t_qb $&t_q $&slew_q $&ones"
  let j = j + 1
end

rusage time tranpoints
.endc
.end
