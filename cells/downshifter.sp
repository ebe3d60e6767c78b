.subckt downshifter in start vddl vssa

* HV INVERTER ON VDDL
XMNH x in vssa vssa sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.1740p ad=0.1740p ps=1.78u pd=1.78u $ full 3.3 V gate drive pulls x down at the flip
XMPH x in vddl vddl sg13_hv_pmos w=1u l=0.45u ng=1 as=0.2900p ad=0.2900p ps=2.58u pd=2.58u $ only vddl of drive, pulls x up after the un-flip, slow is fine

* LV INVERTERS
XMP1 y x vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ small, sees the slow rise of x
XMN1 y x vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ small, sees the slow rise of x
XMP2 z y vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.1740p ad=0.1740p ps=1.78u pd=1.78u $ taper
XMN2 z y vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ taper
XMP3 start z vddl vddl sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.3480p ad=0.3480p ps=2.98u pd=2.98u $ drives replica, start delay and wire
XMN3 start z vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.1740p ad=0.1740p ps=1.78u pd=1.78u $ drives replica, start delay and wire

* WIRE ESTIMATE
Cstart start vssa 3f $ estimate, start route to chain and stop generator

.ends downshifter
