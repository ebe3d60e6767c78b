auto-zero residue of the sampler and comparator from the flipped state, and the comparator hysteresis

.param lsb={1.0/2048} vaz=1.0 vrst=2.0 vcm=1.5 slope={lsb/0.5n}
.param t0=160n taz1=600n hys=0 dip=0.4  $ dip 400 mV below the auto-zero level, OPA1 fully steered
.param vtop={vaz-48*lsb+slope*1040n} vprev={vrst-2047*lsb}
.param vbelow=2m vabove=20m tsweep=40u
.csparam vdd={vdd}
.csparam t0={t0}
.csparam tsweep={tsweep}

* SUPPLY AND BIAS
VDDA vdda 0 {vdd}
IBIAS vdda ibias 0.5u

* PREVIOUS ROW
* Both loops close at the corner's own operating point with the pixel at a full-scale signal level.
* The ramp then rises to its top and flips the comparator. 16 ns before the row starts the ramp returns
* to its auto-zero level and the pixel steps to its reset level on the same edge, so inn starts 2047 LSB
* (about 0.43 V) above its trip point with OPA1 and OPA2 flipped and out high, at every corner.

* ROW DRIVERS
* With hys=1 the conversion slope is replaced by a slow sweep through the trip point and back.
VRAMP ramps 0 PWL(0 {vaz} 50n {vaz} 55n {vtop} {t0-16n} {vtop} {t0-14n} {vaz}
+ {t0+608n} {vaz} {t0+610n} {vaz-dip} {t0+622n} {vaz-dip} {t0+624n} {vaz-48*lsb}
+ {t0+660n} {vaz-48*lsb+(1-hys)*36*lsb*2+hys*(48*lsb-vbelow)}
+ {t0+660n+tsweep} {vaz-48*lsb+(1-hys)*36*lsb*2+hys*(48*lsb+vabove)}
+ {t0+660n+2*tsweep} {vaz-48*lsb+(1-hys)*36*lsb*2+hys*(48*lsb-vbelow)})
RRAMP ramps ramp 1k
VPIX pixs 0 PWL(0 {vprev} {t0-16n} {vprev} {t0-14n} {vrst})
RPIX pixs pix 1k
VCM vcms 0 {vcm}
RCM vcms vcm_ref 1k
VAZ1 az1s 0 PWL(0 {vdd} 40n {vdd} 42n 0 {t0} 0 {t0+2n} {vdd} {t0+taz1} {vdd} {t0+taz1+2n} 0)
VAZ1B az1bs 0 PWL(0 0 40n 0 42n {vdd} {t0} {vdd} {t0+2n} 0 {t0+taz1} 0 {t0+taz1+2n} {vdd})
VAZ2 az2s 0 PWL(0 {vdd} 46n {vdd} 48n 0 {t0} 0 {t0+2n} {vdd} {t0+taz1+6n} {vdd} {t0+taz1+8n} 0)
VAZ2B az2bs 0 PWL(0 0 46n 0 48n {vdd} {t0} {vdd} {t0+2n} 0 {t0+taz1+6n} 0 {t0+taz1+8n} {vdd})
RAZ1 az1s az1 1k
RAZ1B az1bs az1b 1k
RAZ2 az2s az2 1k
RAZ2B az2bs az2b 1k

* FRONT END
XS ramp pix vcm_ref inn inp o1n o1p az1 az1b vdda 0 sampler
XC inn inp o1n o1p az2 az2b ibias out vdda 0 comparator
CLOAD out 0 5f  $ estimate, down-shifter input

.control
save v(inn) v(inp) v(ramp) v(out)

* ROW FROM THE FLIPPED STATE
let tstop = t0 + 660e-9
tran 0.2n $&tstop 0 0.5n
let t_row = t0 - 1e-9
let t_open = t0 + 599.9e-9
let t_dipa = t0 + 607e-9
let t_dipb = t0 + 620e-9
let t_check = t0 + 640e-9
meas tran out_row find v(out) at=$&t_row
meas tran inn_row find v(inn) at=$&t_open
meas tran inp_row find v(inp) at=$&t_open
meas tran inn_a find v(inn) at=$&t_dipa
meas tran inn_b find v(inn) at=$&t_dipb
meas tran ramp_a find v(ramp) at=$&t_dipa
meas tran ramp_b find v(ramp) at=$&t_dipb
meas tran out_640 find v(out) at=$&t_check
let gain = (inn_b - inn_a)/(ramp_b - ramp_a)
let dv_row = inn_row - inp_row
let flipped_at_start = out_row gt vdd/2
let out_low_640 = out_640 lt vdd/2
print flipped_at_start
print out_low_640

* SETTLED REFERENCE
* The same loop after a 6 us auto-zero, read just before az1 opens.
alterparam taz1=6000n
reset
let tstop = t0 + 6010e-9
tran 1n $&tstop 0 2n
let t_open = t0 + 5999.9e-9
meas tran inn_settled find v(inn) at=$&t_open
meas tran inp_settled find v(inp) at=$&t_open

if (tran1.gain > 0.3) & (tran1.gain < 0.6)
  let residue = abs(tran1.dv_row - (inn_settled - inp_settled))/tran1.gain*1e6
  echo "ramp_to_inn_gain = $&tran1.gain"
  echo "settle_error_uv = $&residue"
end

* HYSTERESIS
* The ramp sweeps from 2 mV below to 20 mV above its auto-zero level and back, once in 40 us and once
* in 20 us. The difference of the ramp levels at the rising and the falling edge of out is the hysteresis
* at the ADC input plus a delay term proportional to the sweep rate, which the two sweeps remove.
alterparam taz1=600n
alterparam hys=1
set width_40 = -1
set width_20 = -1
foreach sweep 40 20
  alterparam tsweep={$sweep*1u}
  reset
  let tstop = t0 + 660e-9 + 2*$sweep*1e-6
  tran 5n $&tstop 0 5n
  let t_sweep = t0 + 660e-9
  * A comparator that never flips in the sweep leaves these at zero, and no width is printed.
  let t_up = 0
  let t_down = 0
  meas tran t_up when v(out)=$&vdd/2 rise=1 from=$&t_sweep
  meas tran t_down when v(out)=$&vdd/2 fall=1 from=$&t_sweep
  if (t_up > t_sweep) & (t_down > t_up)
    meas tran ramp_up find v(ramp) at=$&t_up
    meas tran ramp_down find v(ramp) at=$&t_down
    let width = ramp_up - ramp_down
    set width_$sweep = "$&width"
  end
end

* The slow sweep's width counts twice against the fast one's, which removes the delay term.
if ($width_40 gt 0) & ($width_20 gt 0)
  let hysteresis_uv = (2*$width_40 - $width_20)*1e6
  let width_slow_uv = $width_40*1e6
  echo "hysteresis_width_40us_uv = $&width_slow_uv"
  echo "hysteresis_uv = $&hysteresis_uv"
else
  echo "hysteresis_found = 0"
end
.endc

.end
