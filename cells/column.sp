.subckt column ramp pix vcm_ref az1 az1b az2 az2b ibias vctrl cnt_clk cnt_clkb arm tdc_rst
+ q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 qa qb out start vdda vddl vssa

* FRONT END
Xsampler ramp pix vcm_ref inn inp o1n o1p az1 az1b vdda vssa sampler
Xcomparator inn inp o1n o1p az2 az2b ibias out vdda vssa comparator

* LEVEL SHIFT
Xdownshifter out start vddl vssa downshifter

* TIME DIGITIZER
Xchain start vctrl tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1
+ vddl vssa delay_chain
Xlatches tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1
+ start arm tdc_rst cnt_clk cnt_clkb q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 qa qb
+ vddl vssa tap_latches

* WIRING BETWEEN BLOCKS
* Estimated route loads for a 5 um column pitch, taken as 0.2 fF/um of Metal2
Cwire_out out vssa 4f      $ estimate, comparator to down-shifter, 20 um
Cwire_start start vssa 6f  $ estimate, start to chain and stop generator, 30 um
.ends
