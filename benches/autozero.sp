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
set wr_singlescale
set wr_vecnames

* ROW FROM THE FLIPPED STATE
let tstop = t0 + 660e-9
tran 0.2n $&tstop 0 0.5n
wrdata autozero_row.txt v(inn) v(inp) v(ramp) v(out)
print vdd t0 > autozero_settings.txt

* SETTLED REFERENCE
* The same loop after a 6 us auto-zero, read just before az1 opens.
alterparam taz1=6000n
reset
let tstop = t0 + 6010e-9
tran 1n $&tstop 0 2n
wrdata autozero_settled.txt v(inn) v(inp)

* HYSTERESIS
* The ramp sweeps from 2 mV below to 20 mV above its auto-zero level and back, once in 40 us and once
* in 20 us, so that benches/measure.py can remove the delay term that grows with the sweep rate.
alterparam taz1=600n
alterparam hys=1
foreach sweep 40 20
  alterparam tsweep={$sweep*1u}
  reset
  let tstop = t0 + 660e-9 + 2*$sweep*1e-6
  tran 5n $&tstop 0 5n
  wrdata autozero_sweep_{$sweep}us.txt v(ramp) v(out)
end

* CPU OF THIS RUN
rusage time
.endc

.end
