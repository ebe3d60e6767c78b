Delay chain span and integral error, loaded by the tap latches

* SUPPLIES AND BIAS
* The supply ramps from zero so that the operating point is trivial at every corner. The start edge
* waits 17 ns, for the mirror leg to settle and for the power-up state to clear stage by stage. At the
* trim's first vctrl the last stage clears by 16 ns at every corner and crossing (latest at ss and
* 85 C), and any start from 14 ns gives the span and integral error of a 20 ns wait within 1 ps at tt
* and ss_cold (reltol 1e-5, 20 ps steps).
Vvddl vddl 0 pwl(0 0 1n {vddl})
Vctrl vctrl_src 0 {vctrl_set}
Rctrl vctrl_src vctrl 1k
* The DLL's output, 1 kOhm and its filter capacitor. A 10 kOhm node with no capacitor stalled
* the solver at some comparator flips.
XCctrl vctrl 0 cap_cmim w=20u l=20u

* START EDGE
* The down-shifter makes start from a 2 ns comparator edge on the 3.3 V supply, through the output
* stage's resistance.
Vvdda vdda 0 pwl(0 0 1n {vdd})
Vin in_src 0 pwl(0 0 17n 0 19n {vdd} 29n {vdd} 31n 0)
Rin in_src in 5k
Xds in start vddl 0 downshifter

* DEVICES
Xchain start vctrl tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 vddl 0 delay_chain
Xlatch tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 start 0 vddl 0 vddl
+ q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 qa qb vddl 0 tap_latches

* LOGIC INPUT LOADS
* Pin A of sg13g2_buf_1, the flow's buffer at every input port (kit Liberty, up to 2.66 fF)
Cq1 q1 0 2.6f
Cq2 q2 0 2.6f
Cq3 q3 0 2.6f
Cq4 q4 0 2.6f
Cq5 q5 0 2.6f
Cq6 q6 0 2.6f
Cq7 q7 0 2.6f
Cq8 q8 0 2.6f
Cq9 q9 0 2.6f
Cq10 q10 0 2.6f
Cq11 q11 0 2.6f
Cq12 q12 0 2.6f
Cq13 q13 0 2.6f
Cq14 q14 0 2.6f
Cq15 q15 0 2.6f
Cq16 q16 0 2.6f
Cqa qa 0 2.6f
Cqb qb 0 2.6f

* The trim search runs this same deck and halts it once tap 16 has risen, so that both read the
* span from the same simulation.
.options method=gear reltol=1e-4
.csparam vddl={vddl}

.control
save start xchain.rstop tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16

* TAP TIMES
* The run goes on 26 ns past the falling start, the time that the row leaves for clearing.
tran 100p 57n
set wr_singlescale
set wr_vecnames
wrdata chain_row.txt v(start) v(xchain.rstop) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8)
+ v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15) v(tap16)
print vddl > chain_settings.txt
echo "bench: delay chain after the down-shifter, loaded by the tap latches, at the trimmed vctrl"
.endc
.end
