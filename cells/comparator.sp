.subckt comparator inn inp o1n o1p az2 az2b ibias out vdda vssa

* BIAS
XBIAS_REF ibias ibias vssa vssa sg13_hv_nmos w=0.5u l=2u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ 0.5 uA reference, L=2 gm/ID 9
XBIAS_FOLD vbp ibias vssa vssa sg13_hv_nmos w=0.5u l=2u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ 0.5 uA leg for the cascode bias
XBIAS_PDIODE vbp vbp vdda vdda sg13_hv_pmos w=1u l=2u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ L=2 gm/ID 9 at 0.5 uA
XBIAS_PSOURCE vcn vbp vdda vdda sg13_hv_pmos w=1u l=2u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ copy into the cascode diode
XBIAS_CASCODE vcn vcn vssa vssa sg13_hv_nmos w=0.5u l=30u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ W/L 1/15 of the reference, tails 0.25 V clear of triode
XBIAS_VCNDEC vcn vssa cap_cmim w=18.3u l=18.3u  $ 0.5 pF, holds vcn against the tail-node steps

* OPA1 TAIL
XOPA1_TAIL tail1a ibias vssa vssa sg13_hv_nmos w=14u l=2u ng=1 as=4.06p ad=4.06p ps=28.58u pd=28.58u  $ 28x reference, 14 uA, slews the 4 pF inputs in auto-zero
XOPA1_TAILCAS tail1 vcn tail1a vssa sg13_hv_nmos w=14u l=2u ng=1 as=4.06p ad=4.06p ps=28.58u pd=28.58u  $ same density as the tail

* OPA1 INPUT PAIR
XOPA1_INN o1p inn tail1 vssa sg13_hv_nmos w=42u l=1u ng=1 as=12.18p ad=12.18p ps=84.58u pd=84.58u  $ 7 uA, L=1 gm/ID 20 (0.167 uA/um), sets noise and auto-zero speed
XOPA1_INP o1n inp tail1 vssa sg13_hv_nmos w=42u l=1u ng=1 as=12.18p ad=12.18p ps=84.58u pd=84.58u  $ matched to OPA1_INN

* OPA1 LOAD
* Diode plus cross-coupled load at a ratio of 0.9 gives a gain near 60, so the dominant pole of the
* comparator sits here (about 4 MHz) and sets its noise bandwidth. The high ratio keeps OPA1 deep in its
* clamp 48 LSB below the trip, close to the state the dip leaves, so the two conversions start alike.
* The ratio still stays 0.1 below one, so OPA1 never latches once az1 opens.
XOPA1_DIODEP o1p o1p vdda vdda sg13_hv_pmos w=1.52u l=2u ng=1 as=0.4408p ad=0.4408p ps=3.62u pd=3.62u  $ L=2 gm/ID 3.5 at 3.7 uA, short L keeps the gate load small
XOPA1_CROSSP o1p o1n vdda vdda sg13_hv_pmos w=1.368u l=2u ng=1 as=0.3967p ad=0.3967p ps=3.316u pd=3.316u  $ ratio 0.9 to the diode
XOPA1_DIODEN o1n o1n vdda vdda sg13_hv_pmos w=1.52u l=2u ng=1 as=0.4408p ad=0.4408p ps=3.62u pd=3.62u  $ matched to OPA1_DIODEP
XOPA1_CROSSN o1n o1p vdda vdda sg13_hv_pmos w=1.368u l=2u ng=1 as=0.3967p ad=0.3967p ps=3.316u pd=3.316u  $ matched to OPA1_CROSSP

* OPA1 CLAMP
* Low-threshold PMOS diodes, each in its own well tied to its source, bound the output to about
* +-0.3 V (tt) so that OPA1 crosses between its clips within the dip. No terminal pair sees more than the clamp voltage.
XOPA1_CLAMPP o1n o1n o1p o1p sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u  $ short L, least gate load on the slow node
XOPA1_CLAMPN o1p o1p o1n o1n sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u  $ matched to OPA1_CLAMPP

* COUPLING CAPACITORS
XCC_P i2p o1p cap_cmim w=7u l=7u  $ 73 fF, minimum MIM, light load on OPA1
XCC_N i2n o1n cap_cmim w=7u l=7u  $ matched to XCC_P

* OPA2 TAIL
XOPA2_TAIL tail2a ibias vssa vssa sg13_hv_nmos w=4u l=2u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u  $ 8x reference, 4 uA
XOPA2_TAILCAS tail2 vcn tail2a vssa sg13_hv_nmos w=4u l=2u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u  $ same density as the tail

* OPA2 INPUT PAIR
XOPA2_INN o2p i2n tail2 vssa sg13_hv_nmos w=6u l=1u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u  $ 2 uA, L=1 gm/ID 16, small input capacitance
XOPA2_INP o2n i2p tail2 vssa sg13_hv_nmos w=6u l=1u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u  $ matched to OPA2_INN

* OPA2 LOAD
XOPA2_DIODEP o2p o2p vdda vdda sg13_hv_pmos w=0.8u l=2u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u  $ L=2 gm/ID 4 at 2 uA, fast and low gain, plain diode load
XOPA2_DIODEN o2n o2n vdda vdda sg13_hv_pmos w=0.8u l=2u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u  $ matched to OPA2_DIODEP

* OPA2 BLEED
* Each diode keeps a small current when OPA2 is fully steered, so the swing stays near 0.5 V and the
* dip brings OPA2 from either clip to the same state. Without it the off side floats toward vdda.
XOPA2_BLEEDP o2p ibias vssa vssa sg13_hv_nmos w=0.5u l=8u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ quarter of the reference, about 0.12 uA
XOPA2_BLEEDN o2n ibias vssa vssa sg13_hv_nmos w=0.5u l=8u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ matched to OPA2_BLEEDP

* HYSTERESIS
* While out is high a small sink pulls o2p further down, so the falling trip point sits below the rising one.
* At the rising trip out is low and the sink is off, so both conversions cross the same threshold.
* The sink has its own gate node fed from vbp, because its switching would otherwise step ibias and the
* tail currents right before the signal conversion.
XHYS_PREF hysg vbp vdda vdda sg13_hv_pmos w=0.5u l=4u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ quarter of the bias diode, about 0.12 uA
XHYS_NDIODE hysg hysg vssa vssa sg13_hv_nmos w=0.5u l=2u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ gate node of the sink alone
XHYS_SWITCH o2p out hys vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ minimum switch
XHYS_SINK hys hysg vssa vssa sg13_hv_nmos w=0.5u l=4u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ half copy of the diode, about 0.06 uA

* AZ2 SWITCHES
XAZ2_NP i2n az2 o2p vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ minimum switch, injection divided by the OPA1 gain
XAZ2_PP i2n az2b o2p vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ carries the switch at the az2 common mode
XAZ2_NN i2p az2 o2n vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ matched to AZ2_NP
XAZ2_PN i2p az2b o2n vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ matched to AZ2_PP

* OUTPUT STAGE
* Copies of the OPA2 diode currents set x, so the static current is bounded by the OPA2 tail.
XOUT_PUP x o2p vdda vdda sg13_hv_pmos w=0.8u l=2u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u  $ copy of the o2p diode, about 2 uA at the flip
XOUT_PREF xd o2n vdda vdda sg13_hv_pmos w=0.4u l=2u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u  $ half copy of the o2n diode, about 1 uA while out is low
XOUT_NDIODE xd xd vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ short, keeps the mirror pole fast
XOUT_NSINK x xd vssa vssa sg13_hv_nmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ 4x, so x rests low at balance and falls fast in the dip

* OUTPUT BUFFER
XINV1_N xb x vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ minimum
XINV1_P xb x vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ minimum
XINV2_N out xb vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ drives the down-shifter and the hysteresis switch
XINV2_P out xb vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ drives the down-shifter and the hysteresis switch

* WIRE LOAD ESTIMATES
CW_O1P o1p vssa 10f  $ estimate
CW_O1N o1n vssa 10f  $ estimate
CW_I2P i2p vssa 5f  $ estimate
CW_I2N i2n vssa 5f  $ estimate
CW_O2P o2p vssa 5f  $ estimate
CW_O2N o2n vssa 5f  $ estimate
CW_X x vssa 2f  $ estimate
CW_OUT out vssa 5f  $ estimate, route to the down-shifter

.ends comparator
