.subckt sampler ramp pix vcm_ref inn inp o1n o1p az1 az1b vdda vssa

* INPUT CAPACITORS
* Top plates face inn and inp so that the bottom-plate parasitic loads the drivers.
XC1 inn ramp cap_cmim w=36.5u l=36.5u  $ 2.0 pF, ratio match 0.039 % against C2
XC2 inn pix cap_cmim w=36.5u l=36.5u  $ equal to C1, gain C2/C1 = 1
XC3A inp vcm_ref cap_cmim w=36.5u l=36.5u  $ C3 = C1 + C2, two units, equal injection on inp
XC3B inp vcm_ref cap_cmim w=36.5u l=36.5u  $ second unit of C3

* AZ1 SWITCHES
XAZ1_NN inn az1 o1p vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ minimum, injection matched on both inputs
XAZ1_PN inn az1b o1p vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ conducts at the az1 common mode at every corner
XAZ1_NP inp az1 o1n vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ matched to AZ1_NN
XAZ1_PP inp az1b o1n vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ matched to AZ1_PN

* WIRE LOAD ESTIMATES
CW_INN inn vssa 20f  $ estimate
CW_INP inp vssa 20f  $ estimate

.ends sampler
