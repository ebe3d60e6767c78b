Front-end delays of a shortened row, from each ramp crossing to the chain start

.include cells/column.sp

* ROW SETTINGS
* The reset conversion is cut 96 ns after its ramp starts, and the signal conversion follows at once
* with its ramp started 48 LSB below the level's trip point, as in the reset conversion. The comparator
* sits clipped at the end of each dip, so the approach from 48 LSB below gives the row's trip delay.
.param t0=160n lsb={1.0/2048} slope={lsb/0.5n}
.param vaz=1.0 vdip=0.4 vrst=2.0 vcm=1.5 ibias_set=0.5u
.param vpix_sig={vrst - level*lsb}
.param vtop={vaz - 16*lsb + 1.0}
.param vstart={vaz - 48*lsb} vsig={vaz - 48*lsb + level*lsb}
.param tcut=96n tsig={t0 + 624n + tcut}

* SUPPLIES
VDDA vdda 0 {vdd}
VDDL vddl 0 pwl(0 0 1n {vddl})
IBIAS vdda ibias_in {ibias_set}
Ribias ibias_in ibias 1k

* RAMP
Vramp ramp_src 0 pwl(0 {vaz} 50n {vaz} 55n {vtop} {t0-16n} {vtop} {t0-14n} {vaz}
+ {t0+608n} {vaz} {t0+610n} {vaz-vdip} {t0+622n} {vaz-vdip} {t0+624n} {vstart} {tsig} {vstart+tcut*slope}
+ {tsig+2n} {vaz-vdip} {tsig+14n} {vaz-vdip} {tsig+16n} {vsig} {tsig+112n} {vsig+96n*slope})
Rramp ramp_src ramp 1k

* PIXEL
Vpix pix_src 0 pwl(0 {vpix_sig} {t0} {vpix_sig} {t0+2n} {vrst} {tsig} {vrst} {tsig+2n} {vpix_sig})
Rpix pix_src pix 1k

* REFERENCES
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm_ref 1k
Vctrl vctrl_src 0 {vctrl_set}
Rctrl vctrl_src vctrl 1k
XCctrl vctrl 0 cap_cmim w=20u l=20u

* AUTO-ZERO CONTROLS
Vaz1 az1_src 0 pwl(0 {vdd} 40n {vdd} 42n 0 {t0} 0 {t0+2n} {vdd} {t0+600n} {vdd} {t0+602n} 0)
Vaz1b az1b_src 0 pwl(0 0 40n 0 42n {vdd} {t0} {vdd} {t0+2n} 0 {t0+600n} 0 {t0+602n} {vdd})
Vaz2 az2_src 0 pwl(0 {vdd} 46n {vdd} 48n 0 {t0} 0 {t0+2n} {vdd} {t0+606n} {vdd} {t0+608n} 0)
Vaz2b az2b_src 0 pwl(0 0 46n 0 48n {vdd} {t0} {vdd} {t0+2n} 0 {t0+606n} 0 {t0+608n} {vdd})
Raz1 az1_src az1 1k
Raz1b az1b_src az1b 1k
Raz2 az2_src az2 1k
Raz2b az2b_src az2b 1k

* LATCHES HELD CLEAR
* The stop generator stays unarmed and the latches in reset, so the chain start sees its own load
* while the clocks stand still.
Vclk cnt_clk 0 0
Vclkb cnt_clkb 0 {vddl}
Varm arm 0 0
Vrst tdc_rst 0 {vddl}

* COLUMN
Xcol ramp pix vcm_ref az1 az1b az2 az2b ibias vctrl cnt_clk cnt_clkb arm tdc_rst
+ q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 qa qb out start vdda vddl 0 column

.options method=gear reltol=1e-4
.tran 1n {tsig+112n} 0 0.5n
.csparam t0={t0} tsig={tsig} vdd={vdd} vddl={vddl}

.control
save v(out) v(start) v(xcol.xchain.rstop) v(xcol.tap1) v(xcol.tap2) v(xcol.tap3) v(xcol.tap4) v(xcol.tap5)
+ v(xcol.tap6) v(xcol.tap7) v(xcol.tap8) v(xcol.tap9) v(xcol.tap10) v(xcol.tap11) v(xcol.tap12) v(xcol.tap13)
+ v(xcol.tap14) v(xcol.tap15) v(xcol.tap16)
run

* CROSSINGS
* The ramp sources cross the trip point 24 ns after each ramp start, as the row's delays are read.
* A crossing that never came reads -1.
let halfa = vdd/2
let halfl = vddl/2
let conversion = 0
while conversion < 2
  let tfrom = t0 + 624e-9
  let tcross = t0 + 648e-9
  if conversion > 0
    let tfrom = tsig + 16e-9
    let tcross = tsig + 40e-9
  end
  let tout = -1
  let tstart = -1
  let trstop = -1
  meas tran tout when v(out)=$&halfa rise=1 from=$&tfrom
  meas tran tstart when v(start)=$&halfl rise=1 from=$&tfrom
  meas tran trstop when v(xcol.xchain.rstop)=$&halfl rise=1 from=$&tfrom
  * Times are printed from the crossing and from the chain input, because echo keeps six digits.
  let out_after = -1
  let start_after = -1
  let input_after = -1
  if tout > 0
    let out_after = tout - tcross
  end
  if tstart > 0
    let start_after = tstart - tcross
  end
  if trstop > 0
    let input_after = trstop - tcross
  end
  echo "crossings $&conversion $&out_after $&start_after $&input_after"
  let k = 1
  while k <= 16
    let ttap = -1
    meas tran ttap when v(xcol.tap$&k)=$&halfl rise=1 from=$&tfrom
    let tap_after = -1
    if (ttap > 0) & (trstop > 0)
      let tap_after = ttap - trstop
    end
    echo "tap $&conversion $&k $&tap_after"
    let k = k + 1
  end
  let conversion = conversion + 1
end
rusage time tranpoints
.endc
.end
