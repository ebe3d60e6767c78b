.subckt delay_chain start vctrl tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 vddl vssa

* STOP PATH REPLICA
* Same slave, OR and latch-clock buffer as the stop generator, clocked by start with its
* data held high. start low resets it, so the chain clears when start falls. The stop route's
* wire on rstop and rstopb is drawn in the layout, as long as the route along the 16 latches.
XMNCr rqb start sr vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.1740p ad=0.1740p ps=1.78u pd=1.78u $ set stack, beats the weak keeper
XMNMr sr vddl vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.1740p ad=0.1740p ps=1.78u pd=1.78u $ set stack, beats the weak keeper
XMPKr rqb rq vddl vddl sg13_lv_pmos w=0.15u l=0.6u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ weak keeper, loses to the set stack
XMPRr rqb start vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ reset pull-up
XMNKr rqb rq kr vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ keeper holds the set state
XMNRr kr start vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ opens the keeper during reset
XMPQr rq rqb vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.1740p ad=0.1740p ps=1.78u pd=1.78u $ drives OR input and the logic buffer
XMNQr rq rqb vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ drives OR input and the logic buffer
XMPDr vddl rq vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ dummy for the logic buffer input
XMNDr vssa rq vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ dummy for the logic buffer input
XMNOra norr rq vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.1450p ad=0.1450p ps=1.58u pd=1.58u $ OR, either input alone
XMNOrb norr vssa vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.1450p ad=0.1450p ps=1.58u pd=1.58u $ OR, either input alone
XMPOra or rq vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.2900p ad=0.2900p ps=2.58u pd=2.58u $ OR, series pair
XMPOrb norr vssa or vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.2900p ad=0.2900p ps=2.58u pd=2.58u $ OR, series pair
XMPSr rstop norr vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 as=0.5800p ad=0.5800p ps=4.58u pd=4.58u $ stop, 32 latch gates and wire
XMNSr rstop norr vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.2900p ad=0.2900p ps=2.58u pd=2.58u $ stop, 32 latch gates and wire
XMPBr rstopb rstop vddl vddl sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.4350p ad=0.4350p ps=3.58u pd=3.58u $ stopb, 32 latch gates and wire
XMNBr rstopb rstop vssa vssa sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.2175p ad=0.2175p ps=2.08u pd=2.08u $ stopb, 32 latch gates and wire
* The chain starts from rstop, one buffer stage ahead of rstopb. The latches freeze a rising tap
* on stopb, so the stop path trails the chain input by that stage (50 to 150 ps over the corners).

* REPLICA LATCH-CLOCK LOAD
XMPLs vddl rstop vddl vddl sg13_lv_pmos w=4.8u l=0.13u ng=1 as=1.3920p ad=1.3920p ps=10.18u pd=10.18u $ 16 latch input pmos gates
XMNLs vssa rstop vssa vssa sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.6960p ad=0.6960p ps=5.38u pd=5.38u $ 16 latch feedback nmos gates
XMNLb vssa rstopb vssa vssa sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.6960p ad=0.6960p ps=5.38u pd=5.38u $ 16 latch input nmos gates
XMPLb vddl rstopb vddl vddl sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.6960p ad=0.6960p ps=5.38u pd=5.38u $ 16 latch feedback pmos gates

* MIRROR LEG
XMNBIAS vpb vctrl vssa vssa sg13_lv_nmos w=0.3u l=2u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ copy of the nmos starving source
XMPBIAS vpb vpb vddl vddl sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ copy of the pmos starving source

* STAGE 1
XMPS1 ps1 vpb vddl vddl sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ starving source, delay table
XMP1 x1 rstop ps1 vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.1740p ad=0.1740p ps=1.78u pd=1.78u $ switch, delay table
XMN1 x1 rstop ns1 vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ switch, delay table
XMNS1 ns1 vctrl vssa vssa sg13_lv_nmos w=0.3u l=2u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ starving source, delay table
XMPR1 tap1 x1 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.1740p ad=0.1740p ps=1.78u pd=1.78u $ restoring, delay table
XMNR1 tap1 x1 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ restoring, delay table

* STAGE 2
XMPS2 ps2 vpb vddl vddl sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ starving source, delay table
XMP2 x2 tap1 ps2 vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.1740p ad=0.1740p ps=1.78u pd=1.78u $ switch, delay table
XMN2 x2 tap1 ns2 vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ switch, delay table
XMNS2 ns2 vctrl vssa vssa sg13_lv_nmos w=0.3u l=2u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ starving source, delay table
XMPR2 tap2 x2 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.1740p ad=0.1740p ps=1.78u pd=1.78u $ restoring, delay table
XMNR2 tap2 x2 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ restoring, delay table

* STAGE 3
XMPS3 ps3 vpb vddl vddl sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ starving source, delay table
XMP3 x3 tap2 ps3 vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.1740p ad=0.1740p ps=1.78u pd=1.78u $ switch, delay table
XMN3 x3 tap2 ns3 vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ switch, delay table
XMNS3 ns3 vctrl vssa vssa sg13_lv_nmos w=0.3u l=2u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ starving source, delay table
XMPR3 tap3 x3 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.1740p ad=0.1740p ps=1.78u pd=1.78u $ restoring, delay table
XMNR3 tap3 x3 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ restoring, delay table

* STAGE 4
XMPS4 ps4 vpb vddl vddl sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ starving source, delay table
XMP4 x4 tap3 ps4 vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.1740p ad=0.1740p ps=1.78u pd=1.78u $ switch, delay table
XMN4 x4 tap3 ns4 vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ switch, delay table
XMNS4 ns4 vctrl vssa vssa sg13_lv_nmos w=0.3u l=2u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ starving source, delay table
XMPR4 tap4 x4 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.1740p ad=0.1740p ps=1.78u pd=1.78u $ restoring, delay table
XMNR4 tap4 x4 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ restoring, delay table

* STAGE 5
XMPS5 ps5 vpb vddl vddl sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ starving source, delay table
XMP5 x5 tap4 ps5 vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.1740p ad=0.1740p ps=1.78u pd=1.78u $ switch, delay table
XMN5 x5 tap4 ns5 vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ switch, delay table
XMNS5 ns5 vctrl vssa vssa sg13_lv_nmos w=0.3u l=2u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ starving source, delay table
XMPR5 tap5 x5 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.1740p ad=0.1740p ps=1.78u pd=1.78u $ restoring, delay table
XMNR5 tap5 x5 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ restoring, delay table

* STAGE 6
XMPS6 ps6 vpb vddl vddl sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ starving source, delay table
XMP6 x6 tap5 ps6 vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.1740p ad=0.1740p ps=1.78u pd=1.78u $ switch, delay table
XMN6 x6 tap5 ns6 vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ switch, delay table
XMNS6 ns6 vctrl vssa vssa sg13_lv_nmos w=0.3u l=2u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ starving source, delay table
XMPR6 tap6 x6 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.1740p ad=0.1740p ps=1.78u pd=1.78u $ restoring, delay table
XMNR6 tap6 x6 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ restoring, delay table

* STAGE 7
XMPS7 ps7 vpb vddl vddl sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ starving source, delay table
XMP7 x7 tap6 ps7 vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.1740p ad=0.1740p ps=1.78u pd=1.78u $ switch, delay table
XMN7 x7 tap6 ns7 vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ switch, delay table
XMNS7 ns7 vctrl vssa vssa sg13_lv_nmos w=0.3u l=2u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ starving source, delay table
XMPR7 tap7 x7 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.1740p ad=0.1740p ps=1.78u pd=1.78u $ restoring, delay table
XMNR7 tap7 x7 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ restoring, delay table

* STAGE 8
XMPS8 ps8 vpb vddl vddl sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ starving source, delay table
XMP8 x8 tap7 ps8 vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.1740p ad=0.1740p ps=1.78u pd=1.78u $ switch, delay table
XMN8 x8 tap7 ns8 vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ switch, delay table
XMNS8 ns8 vctrl vssa vssa sg13_lv_nmos w=0.3u l=2u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ starving source, delay table
XMPR8 tap8 x8 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.1740p ad=0.1740p ps=1.78u pd=1.78u $ restoring, delay table
XMNR8 tap8 x8 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ restoring, delay table

* STAGE 9
XMPS9 ps9 vpb vddl vddl sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ starving source, delay table
XMP9 x9 tap8 ps9 vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.1740p ad=0.1740p ps=1.78u pd=1.78u $ switch, delay table
XMN9 x9 tap8 ns9 vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ switch, delay table
XMNS9 ns9 vctrl vssa vssa sg13_lv_nmos w=0.3u l=2u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ starving source, delay table
XMPR9 tap9 x9 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.1740p ad=0.1740p ps=1.78u pd=1.78u $ restoring, delay table
XMNR9 tap9 x9 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ restoring, delay table

* STAGE 10
XMPS10 ps10 vpb vddl vddl sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ starving source, delay table
XMP10 x10 tap9 ps10 vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.1740p ad=0.1740p ps=1.78u pd=1.78u $ switch, delay table
XMN10 x10 tap9 ns10 vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ switch, delay table
XMNS10 ns10 vctrl vssa vssa sg13_lv_nmos w=0.3u l=2u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ starving source, delay table
XMPR10 tap10 x10 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.1740p ad=0.1740p ps=1.78u pd=1.78u $ restoring, delay table
XMNR10 tap10 x10 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ restoring, delay table

* STAGE 11
XMPS11 ps11 vpb vddl vddl sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ starving source, delay table
XMP11 x11 tap10 ps11 vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.1740p ad=0.1740p ps=1.78u pd=1.78u $ switch, delay table
XMN11 x11 tap10 ns11 vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ switch, delay table
XMNS11 ns11 vctrl vssa vssa sg13_lv_nmos w=0.3u l=2u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ starving source, delay table
XMPR11 tap11 x11 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.1740p ad=0.1740p ps=1.78u pd=1.78u $ restoring, delay table
XMNR11 tap11 x11 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ restoring, delay table

* STAGE 12
XMPS12 ps12 vpb vddl vddl sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ starving source, delay table
XMP12 x12 tap11 ps12 vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.1740p ad=0.1740p ps=1.78u pd=1.78u $ switch, delay table
XMN12 x12 tap11 ns12 vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ switch, delay table
XMNS12 ns12 vctrl vssa vssa sg13_lv_nmos w=0.3u l=2u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ starving source, delay table
XMPR12 tap12 x12 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.1740p ad=0.1740p ps=1.78u pd=1.78u $ restoring, delay table
XMNR12 tap12 x12 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ restoring, delay table

* STAGE 13
XMPS13 ps13 vpb vddl vddl sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ starving source, delay table
XMP13 x13 tap12 ps13 vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.1740p ad=0.1740p ps=1.78u pd=1.78u $ switch, delay table
XMN13 x13 tap12 ns13 vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ switch, delay table
XMNS13 ns13 vctrl vssa vssa sg13_lv_nmos w=0.3u l=2u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ starving source, delay table
XMPR13 tap13 x13 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.1740p ad=0.1740p ps=1.78u pd=1.78u $ restoring, delay table
XMNR13 tap13 x13 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ restoring, delay table

* STAGE 14
XMPS14 ps14 vpb vddl vddl sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ starving source, delay table
XMP14 x14 tap13 ps14 vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.1740p ad=0.1740p ps=1.78u pd=1.78u $ switch, delay table
XMN14 x14 tap13 ns14 vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ switch, delay table
XMNS14 ns14 vctrl vssa vssa sg13_lv_nmos w=0.3u l=2u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ starving source, delay table
XMPR14 tap14 x14 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.1740p ad=0.1740p ps=1.78u pd=1.78u $ restoring, delay table
XMNR14 tap14 x14 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ restoring, delay table

* STAGE 15
XMPS15 ps15 vpb vddl vddl sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ starving source, delay table
XMP15 x15 tap14 ps15 vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.1740p ad=0.1740p ps=1.78u pd=1.78u $ switch, delay table
XMN15 x15 tap14 ns15 vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ switch, delay table
XMNS15 ns15 vctrl vssa vssa sg13_lv_nmos w=0.3u l=2u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ starving source, delay table
XMPR15 tap15 x15 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.1740p ad=0.1740p ps=1.78u pd=1.78u $ restoring, delay table
XMNR15 tap15 x15 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ restoring, delay table

* STAGE 16
XMPS16 ps16 vpb vddl vddl sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ starving source, delay table
XMP16 x16 tap15 ps16 vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.1740p ad=0.1740p ps=1.78u pd=1.78u $ switch, delay table
XMN16 x16 tap15 ns16 vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ switch, delay table
XMNS16 ns16 vctrl vssa vssa sg13_lv_nmos w=0.3u l=2u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ starving source, delay table
XMPR16 tap16 x16 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.1740p ad=0.1740p ps=1.78u pd=1.78u $ restoring, delay table
XMNR16 tap16 x16 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ restoring, delay table

.ends delay_chain
