input-referred noise of the sampler and comparator at the trip point

.param vaz=1.0 vpix=2.0 vcm=1.5

* SUPPLY AND BIAS
VDDA vdda 0 {vdd}
IBIAS vdda ibias 0.5u

* ROW DRIVERS
VRAMP ramps 0 dc {vaz} ac 1
RRAMP ramps ramp 1k
VPIX pixs 0 {vpix}
RPIX pixs pix 1k
VCM vcms 0 {vcm}
RCM vcms vcm_ref 1k
VAZ1 az1 0 0
VAZ1B az1b 0 {vdd}
VAZ2 az2 0 0
VAZ2B az2b 0 {vdd}

* FRONT END
XS ramp pix vcm_ref inn inp o1n o1p az1 az1b vdda 0 sampler
XC inn inp o1n o1p az2 az2b ibias out vdda 0 comparator
CLOAD out 0 5f  $ estimate, down-shifter input

* TRIP POINT
* The switches are open. Noiseless inductors close both auto-zero loops for the operating point only,
* so the comparator sits exactly at its auto-zeroed trip point. At 10 Hz they are 60 TOhm, open against
* the 4 pF input nodes.
LDC1P o1p inn 1e12
LDC1N o1n inp 1e12
LDC2P xc.o2p xc.i2n 1e12
LDC2N xc.o2n xc.i2p 1e12

.control

* GAIN FROM THE RAMP INPUT
* The decision is taken at the OPA2 output, so the noise is read there and referred to the ramp
* input by the low-frequency gain from the ramp to that node.
ac dec 20 10 1G
set wr_singlescale
set wr_vecnames
wrdata noise_gain.txt v(xc.o2p) v(xc.o2n)

* OUTPUT NOISE OVER THE WHOLE BAND
* The comparator's own poles set the band (OPA1 dominant). Nothing is added by the bench. The integral
* starts at 10 Hz and keeps the flicker noise that correlated double sampling would partly remove.
noise v(xc.o2p,xc.o2n) VRAMP dec 20 10 10G
setplot noise2
print onoise_total > noise_total.txt

* CPU OF THIS RUN
rusage time
.endc

.end
