Chain span at one vctrl, the delay chain loaded by the tap latches

* SUPPLY AND CONTROL
* The supply ramps from zero so that the start is trivial at every corner. The start edge waits
* 20 ns, for the mirror leg to settle and for the power-up state to clear stage by stage.
Vvddl vddl 0 pwl(0 0 1n {vddl})
Vctrl vctrl_src 0 {vtrim}
Rctrl vctrl_src vctrl 1k
* The DLL's output, 1 kOhm and its filter capacitor. A 10 kOhm node with no capacitor stalled
* the solver at some comparator flips.
XCctrl vctrl 0 cap_cmim w=20u l=20u

* START EDGE
* A 2 ns comparator edge on the 3.3 V supply through the output stage resistance.
Vin in_src 0 pwl(0 0 20n 0 22n {vdd})
Rin in_src in 5k
Xds in start vddl 0 downshifter

* CHAIN AND LATCH LOAD
Xchain start vctrl tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 vddl 0 delay_chain
Xlatch tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 start 0 vddl 0 vddl
+ q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 qa qb vddl 0 tap_latches

* reltol 1e-3 with a 100 ps step keeps the span within 10 ps of reltol 1e-4, and monotonic in vctrl.
.options method=gear reltol=1e-3
.csparam vddl={vddl}

.control
save start xchain.rstop tap16
tran 100p 50n uic
set wr_singlescale
set wr_vecnames
wrdata trim_chain.txt v(xchain.rstop) v(tap16)
print vddl > trim_settings.txt
.endc
.end
