Column ADC, one correlated double sampled row with the logic in d_cosim

.include cells/column.sp
.include sim/column_logic_cosim.sp

* ROW SETTINGS
* The row starts at t0, after the previous row's conversion has flipped the comparator. Each ramp
* rises from 48 LSB below its auto-zero level after its dip, and crosses that level at tcross_rst and
* tcross_sig after the row start: 24 ns after the reset conversion's count start at 624 ns, and
* 42.5 ns ahead of the signal conversion's at 1680 ns.
.param t0=160n lsb={1.0/2048} slope={lsb/0.5n}
.param vaz=1.0 vdip=0.4 vrst=2.0 vcm=1.5 ibias_set=0.5u
.param vpix_sig={vrst - level*lsb}
.param vtop={vaz - 16*lsb + 1.0}
.param tcross_rst=648n tcross_sig=1637.5n
.param tramp_sig={tcross_sig - 24n} tdip_sig={tcross_sig - 40n}
.param vstart={vaz - 48*lsb} vreset_top={vstart + (tdip_sig - 624n)*slope} vsignal_top={vstart + (2720n - tramp_sig)*slope}

* SUPPLIES
* vddd feeds only the logic boundary buffers, so it stays out of the column power. The 1.2 V supplies
* rise in the first nanosecond because the operating point with every latch powered fails at ss_cold.
* vdda is on from the start, because the comparator's cascode bias charges its 0.5 pF hold capacitor
* from 0.5 uA and would still be settling during the row.
VDDA vdda 0 {vdd}
VDDL vddl 0 pwl(0 0 1n {vddl})
VDDD vddd 0 pwl(0 0 1n {vddl})
IBIAS vdda ibias_in {ibias_set}
Ribias ibias_in ibias 1k

* RAMP
* Each dip falls in 2 ns and holds 400 mV below the auto-zero level for 12 ns, which OPA1 needs to
* reach its low clip. The ramp returns to its auto-zero level for the next row at 2720 ns.
Vramp ramp_src 0 pwl(0 {vaz} 50n {vaz} 55n {vtop} {t0-16n} {vtop} {t0-14n} {vaz}
+ {t0+608n} {vaz} {t0+610n} {vaz-vdip} {t0+622n} {vaz-vdip} {t0+624n} {vstart} {t0+tdip_sig} {vreset_top}
+ {t0+tdip_sig+2n} {vaz-vdip} {t0+tramp_sig-2n} {vaz-vdip} {t0+tramp_sig} {vstart} {t0+2720n} {vsignal_top}
+ {t0+2722n} {vaz})
* The ramp and pixel drivers must match. The dip's return edge drives about 1 pF of C1 and C2 in
* series between them, and any difference of the two impedances kicks inn across the trip.
Rramp ramp_src ramp 1k

* PIXEL
* The column line steps to the signal level at the second dip and back to reset for the next row.
Vpix pix_src 0 pwl(0 {vpix_sig} {t0} {vpix_sig} {t0+2n} {vrst} {t0+tdip_sig} {vrst} {t0+tdip_sig+2n} {vpix_sig}
+ {t0+2720n} {vpix_sig} {t0+2722n} {vrst})
Rpix pix_src pix 1k

* REFERENCES
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm_ref 1k
Vctrl vctrl_src 0 {vctrl_set}
Rctrl vctrl_src vctrl 1k
* The DLL's output, 1 kOhm and its filter capacitor. A 10 kOhm node with no capacitor stalled
* the solver at some comparator flips.
XCctrl vctrl 0 cap_cmim w=20u l=20u

* AUTO-ZERO CONTROLS
* The prefix closes both loops at the operating point, opens them at 40 ns and lets the ramp flip the
* comparator. Both close again at 2720 ns for the next row's auto-zero.
Vaz1 az1_src 0 pwl(0 {vdd} 40n {vdd} 42n 0 {t0} 0 {t0+2n} {vdd} {t0+600n} {vdd} {t0+602n} 0 {t0+2720n} 0 {t0+2722n} {vdd})
Vaz1b az1b_src 0 pwl(0 0 40n 0 42n {vdd} {t0} {vdd} {t0+2n} 0 {t0+600n} 0 {t0+602n} {vdd} {t0+2720n} {vdd} {t0+2722n} 0)
Vaz2 az2_src 0 pwl(0 {vdd} 46n {vdd} 48n 0 {t0} 0 {t0+2n} {vdd} {t0+606n} {vdd} {t0+608n} 0 {t0+2720n} 0 {t0+2722n} {vdd})
Vaz2b az2b_src 0 pwl(0 0 46n 0 48n {vdd} {t0} {vdd} {t0+2n} 0 {t0+606n} 0 {t0+608n} {vdd} {t0+2720n} {vdd} {t0+2722n} 0)
Raz1 az1_src az1 1k
Raz1b az1b_src az1b 1k
Raz2 az2_src az2 1k
Raz2b az2b_src az2b 1k

* CLOCKS
* Rising edges cross mid-supply at 16p ns (CNT_CLK) and 16p + 8 ns (CNT_CLKb).
Vclk clk_src 0 pulse(0 {vddl} 15.95n 100p 100p 7.9n 16n)
Vclkb clkb_src 0 pulse(0 {vddl} 7.95n 100p 100p 7.9n 16n)
Rclk clk_src cnt_clk 100
Rclkb clkb_src cnt_clkb 100
Vsync sync_src 0 pwl(0 0 {t0+2n} 0 {t0+2.1n} {vddl} {t0+20n} {vddl} {t0+20.1n} 0)
Rsync sync_src row_sync 100
Vrst rst_src 0 pwl(0 0 5n 0 5.1n {vddl})
Rrst rst_src rst_n 100

* COLUMN AND LOGIC
Xcol ramp pix vcm_ref az1 az1b az2 az2b ibias vctrl cnt_clk cnt_clkb arm tdc_rst
+ q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 qa qb out start vdda vddl 0 column
Xlogic cnt_clk row_sync rst_n qa qb q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 tdc_rst arm
+ d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid flag over_range vddd 0 column_logic_cosim

* Gear integration at reltol 1e-4 with a 0.5 ns maximum step, the setting of every deck that holds
* the chain. At reltol 1e-3 rows stopped on 'timestep too small' at a comparator edge (ss_cold, and
* mismatch samples), and tap 16 moved by up to 58 ps against a reltol 1e-5 reference.
.options method=gear reltol=1e-4
.tran 1n {t0+2734n} 0 0.5n
.csparam t0={t0} level={level} vdd={vdd} vddl={vddl} tcross_rst={tcross_rst} tcross_sig={tcross_sig} tdip_sig={tdip_sig}

.control
save v(out) v(start) v(qa) v(qb) v(xcol.tap16) i(VDDA) i(VDDL) v(valid) v(flag) v(over_range)
+ @n.xcol.xcomparator.xout_pup.nsg13_hv_pmos[ids] @n.xcol.xcomparator.xout_pref.nsg13_hv_pmos[ids]
+ @n.xcol.xcomparator.xinv1_p.nsg13_hv_pmos[ids] @n.xcol.xcomparator.xinv2_p.nsg13_hv_pmos[ids]
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10)
+ v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16)
run

* VECTORS FOR THE ROW'S MEASUREMENTS
* benches/measure.py rebuilds the codes and takes the trip delays, power, output stage current and
* clearing checks from these.
set wr_singlescale
set wr_vecnames
wrdata column_row.txt v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10)
+ v(valid) v(flag) v(over_range) i(VDDA) i(VDDL)
+ @n.xcol.xcomparator.xout_pup.nsg13_hv_pmos[ids] @n.xcol.xcomparator.xout_pref.nsg13_hv_pmos[ids]
+ @n.xcol.xcomparator.xinv1_p.nsg13_hv_pmos[ids] @n.xcol.xcomparator.xinv2_p.nsg13_hv_pmos[ids]
+ v(out) v(qa) v(qb) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16)
+ v(start) v(xcol.tap16)
print t0 level vdd vddl tcross_rst tcross_sig tdip_sig > column_settings.txt

* CPU OF THIS ROW
rusage time tranpoints
.endc
.end
