auto-zero loop stability of the sampler and comparator

.param vaz=1.0 vpix=2.0 vcm=1.5
.param loop1=1 loop2=0 vmode=1 imode=0

* SUPPLY AND BIAS
VDDA vdda 0 {vdd}
IBIAS vdda ibias 0.5u

* ROW DRIVERS AT AUTO-ZERO
VRAMP ramps 0 {vaz}
RRAMP ramps ramp 1k
VPIX pixs 0 {vpix}
RPIX pixs pix 1k
VCM vcms 0 {vcm}
RCM vcms vcm_ref 1k
VAZ1 az1 0 {vdd}
VAZ1B az1b 0 0
VAZ2OFF az2 0 0
VAZ2BOFF az2b 0 {vdd}
VAZ2ON az2on 0 {vdd}
VAZ2BON az2bon 0 0

* FRONT END
* The sampler's inn and inp reach the comparator through the az1 break, so the loop is opened at
* OPA1's gates and every node keeps its own load.
XS ramp pix vcm_ref inn_s inp_s o1n o1p az1 az1b vdda 0 sampler
XC inn inp o1n o1p az2 az2b ibias out vdda 0 comparator
CLOAD out 0 5f  $ estimate, down-shifter input

* AZ2 SWITCH COPY
* The cell's own az2 switches are held open and this copy closes the loop from the bench, so the
* loop can be broken at the switch terminal on the OPA2 output side.
XSWNP xc.i2n az2on o2p_s 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XSWPP xc.i2n az2bon o2p_s vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XSWNN xc.i2p az2on o2n_s 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XSWPN xc.i2p az2bon o2n_s vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* LOOP BREAKS
* Middlebrook's method: a series voltage injection and a shunt current injection at the same point, each
* differential. Both loops stay closed at DC, so the operating point is the auto-zero one. The signal
* returns on the side of the source's positive node (sampler inn_s and inp_s, OPA2 outputs).
VJ1P inn_s m1p dc 0 ac {0.5*loop1*vmode}
VF1P m1p inn 0
IJ1P 0 m1p dc 0 ac {0.5*loop1*imode}
VJ1N inp_s m1n dc 0 ac {-0.5*loop1*vmode}
VF1N m1n inp 0
IJ1N 0 m1n dc 0 ac {-0.5*loop1*imode}
VJ2P xc.o2p m2p dc 0 ac {0.5*loop2*vmode}
VF2P m2p o2p_s 0
IJ2P 0 m2p dc 0 ac {0.5*loop2*imode}
VJ2N xc.o2n m2n dc 0 ac {-0.5*loop2*vmode}
VF2N m2n o2n_s 0
IJ2N 0 m2n dc 0 ac {-0.5*loop2*imode}

.control
save v(inn_s) v(inp_s) v(m1p) v(m1n) v(xc.o2p) v(xc.o2n) v(m2p) v(m2n) i(vj1p) i(vj1n) i(vf1p) i(vf1n) i(vj2p) i(vj2n) i(vf2p) i(vf2n)
set wr_singlescale
set wr_vecnames

* AZ1 LOOP
ac dec 40 1k 10G
wrdata stability_az1_voltage.txt v(inn_s) v(inp_s) v(m1p) v(m1n)
alterparam vmode=0
alterparam imode=1
reset
ac dec 40 1k 10G
wrdata stability_az1_current.txt i(vj1p) i(vj1n) i(vf1p) i(vf1n)

* AZ2 LOOP
alterparam loop1=0
alterparam loop2=1
alterparam vmode=1
alterparam imode=0
reset
ac dec 40 1k 10G
wrdata stability_az2_voltage.txt v(xc.o2p) v(xc.o2n) v(m2p) v(m2n)
alterparam vmode=0
alterparam imode=1
reset
ac dec 40 1k 10G
wrdata stability_az2_current.txt i(vj2p) i(vj2n) i(vf2p) i(vf2n)

* CPU OF THIS RUN
rusage time
.endc

.end
