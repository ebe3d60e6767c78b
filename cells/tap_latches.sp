.subckt tap_latches tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 start arm tdc_rst cnt_clk cnt_clkb q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 qa qb vddl vssa

* START DELAY
* A poly RC rather than gates, because gate delays alone spread the arm window too far over the corners.
XRD start sd vssa rppd w=0.5u l=14u $ rppd RC, tracks corners less than gate delays
XMCD vssa sd vssa vssa sg13_lv_nmos w=0.5u l=1u ng=1 as=0.1450p ad=0.1450p ps=1.58u pd=1.58u $ gate capacitor of the RC

* DATA GATE
XMPG1 dn sd vddl vddl sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.1160p ad=0.1160p ps=1.38u pd=1.38u $ nand of delayed start and arm
XMPG2 dn arm vddl vddl sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.1160p ad=0.1160p ps=1.38u pd=1.38u $ nand of delayed start and arm
XMNG1 dn sd g1 vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.1740p ad=0.1740p ps=1.78u pd=1.78u $ nand of delayed start and arm
XMNG2 g1 arm vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.1740p ad=0.1740p ps=1.78u pd=1.78u $ nand of delayed start and arm

* RESET INVERTER
XMPRS rstb tdc_rst vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ two reset pull-ups
XMNRS rstb tdc_rst vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ two reset pull-ups

* FLIP-FLOP A MASTER
XMPMa1 mpa dn vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.2900p ad=0.2900p ps=2.58u pd=2.58u $ clocked inverter, sets the setup time
XMPMa2 ma cnt_clk mpa vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.2900p ad=0.2900p ps=2.58u pd=2.58u $ clocked inverter, sets the setup time
XMNMa2 ma cnt_clkb mna vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.1450p ad=0.1450p ps=1.58u pd=1.58u $ clocked inverter, sets the setup time
XMNMa1 mna dn vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.1450p ad=0.1450p ps=1.58u pd=1.58u $ clocked inverter, sets the setup time
XMNXa ma tdc_rst vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ clears the held master, no fight as arm is low

* FLIP-FLOP A SET SLAVE
XMNCa qba cnt_clk sa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.1740p ad=0.1740p ps=1.78u pd=1.78u $ set stack, beats the weak keeper
XMNMa sa ma vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.1740p ad=0.1740p ps=1.78u pd=1.78u $ set stack, beats the weak keeper
XMPKa qba qa vddl vddl sg13_lv_pmos w=0.15u l=0.6u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ weak keeper, loses to the set stack
XMPRa qba rstb vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ reset pull-up
XMNKa qba qa ka vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ keeper holds the set state
XMNRa ka rstb vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ opens the keeper during reset
XMPQa qa qba vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.1740p ad=0.1740p ps=1.78u pd=1.78u $ drives OR input and the logic buffer
XMNQa qa qba vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ drives OR input and the logic buffer
Cqa qa vssa 4.4f $ estimate, as the replica's extracted rq
Cqba qba vssa 1.8f $ estimate, as the replica's extracted rqb

* FLIP-FLOP B MASTER
XMPMb1 mpb dn vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.2900p ad=0.2900p ps=2.58u pd=2.58u $ clocked inverter, sets the setup time
XMPMb2 mb cnt_clkb mpb vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.2900p ad=0.2900p ps=2.58u pd=2.58u $ clocked inverter, sets the setup time
XMNMb2 mb cnt_clk mnb vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.1450p ad=0.1450p ps=1.58u pd=1.58u $ clocked inverter, sets the setup time
XMNMb1 mnb dn vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.1450p ad=0.1450p ps=1.58u pd=1.58u $ clocked inverter, sets the setup time
XMNXb mb tdc_rst vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ clears the held master, no fight as arm is low

* FLIP-FLOP B SET SLAVE
XMNCb qbb cnt_clkb sb vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.1740p ad=0.1740p ps=1.78u pd=1.78u $ set stack, beats the weak keeper
XMNMb sb mb vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.1740p ad=0.1740p ps=1.78u pd=1.78u $ set stack, beats the weak keeper
XMPKb qbb qb vddl vddl sg13_lv_pmos w=0.15u l=0.6u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ weak keeper, loses to the set stack
XMPRb qbb rstb vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ reset pull-up
XMNKb qbb qb kb vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ keeper holds the set state
XMNRb kb rstb vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ opens the keeper during reset
XMPQb qb qbb vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.1740p ad=0.1740p ps=1.78u pd=1.78u $ drives OR input and the logic buffer
XMNQb qb qbb vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ drives OR input and the logic buffer
Cqb qb vssa 4.4f $ estimate, as the replica's extracted rq
Cqbb qbb vssa 1.8f $ estimate, as the replica's extracted rqb

* OR AND LATCH-CLOCK BUFFER
XMNOsa nors qa vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.1450p ad=0.1450p ps=1.58u pd=1.58u $ OR, either input alone
XMNOsb nors qb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.1450p ad=0.1450p ps=1.58u pd=1.58u $ OR, either input alone
XMPOsa os qa vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.2900p ad=0.2900p ps=2.58u pd=2.58u $ OR, series pair
XMPOsb nors qb os vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.2900p ad=0.2900p ps=2.58u pd=2.58u $ OR, series pair
XMPSs stop nors vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 as=0.5800p ad=0.5800p ps=4.58u pd=4.58u $ stop, 32 latch gates and wire
XMNSs stop nors vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.2900p ad=0.2900p ps=2.58u pd=2.58u $ stop, 32 latch gates and wire
XMPBs stopb stop vddl vddl sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.4350p ad=0.4350p ps=3.58u pd=3.58u $ stopb, 32 latch gates and wire
XMNBs stopb stop vssa vssa sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.2175p ad=0.2175p ps=2.08u pd=2.08u $ stopb, 32 latch gates and wire
* The stop generator keeps the replica's extracted wiring, so that delta stays as drawn.
Cnors nors vssa 1.7f $ estimate, as the replica's extracted OR node
Cstop stop vssa 8f $ estimate, as the replica's extracted stop route
Cstopb stopb vssa 9.2f $ estimate, as the replica's extracted stopb route

* LATCH 16
XMPI16 pi16 tap16 vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ input, light tap load
XMPC16 xb16 stop pi16 vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ open while stop low
XMNC16 xb16 stopb ni16 vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ open while stop low
XMNI16 ni16 tap16 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ input, light tap load
XMPO16 q16 xb16 vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ drives the logic buffer
XMNO16 q16 xb16 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ drives the logic buffer
XMPF16 pf16 q16 vddl vddl sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ minimum keeper
XMPH16 xb16 stopb pf16 vddl sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ closes on stop
XMNH16 xb16 stop nf16 vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ closes on stop
XMNF16 nf16 q16 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ minimum keeper
Cq16 q16 vssa 2f $ estimate, route to the logic

* LATCH 15
XMPI15 pi15 tap15 vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ input, light tap load
XMPC15 xb15 stop pi15 vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ open while stop low
XMNC15 xb15 stopb ni15 vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ open while stop low
XMNI15 ni15 tap15 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ input, light tap load
XMPO15 q15 xb15 vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ drives the logic buffer
XMNO15 q15 xb15 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ drives the logic buffer
XMPF15 pf15 q15 vddl vddl sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ minimum keeper
XMPH15 xb15 stopb pf15 vddl sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ closes on stop
XMNH15 xb15 stop nf15 vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ closes on stop
XMNF15 nf15 q15 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ minimum keeper
Cq15 q15 vssa 2f $ estimate, route to the logic

* LATCH 14
XMPI14 pi14 tap14 vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ input, light tap load
XMPC14 xb14 stop pi14 vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ open while stop low
XMNC14 xb14 stopb ni14 vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ open while stop low
XMNI14 ni14 tap14 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ input, light tap load
XMPO14 q14 xb14 vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ drives the logic buffer
XMNO14 q14 xb14 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ drives the logic buffer
XMPF14 pf14 q14 vddl vddl sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ minimum keeper
XMPH14 xb14 stopb pf14 vddl sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ closes on stop
XMNH14 xb14 stop nf14 vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ closes on stop
XMNF14 nf14 q14 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ minimum keeper
Cq14 q14 vssa 2f $ estimate, route to the logic

* LATCH 13
XMPI13 pi13 tap13 vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ input, light tap load
XMPC13 xb13 stop pi13 vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ open while stop low
XMNC13 xb13 stopb ni13 vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ open while stop low
XMNI13 ni13 tap13 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ input, light tap load
XMPO13 q13 xb13 vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ drives the logic buffer
XMNO13 q13 xb13 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ drives the logic buffer
XMPF13 pf13 q13 vddl vddl sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ minimum keeper
XMPH13 xb13 stopb pf13 vddl sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ closes on stop
XMNH13 xb13 stop nf13 vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ closes on stop
XMNF13 nf13 q13 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ minimum keeper
Cq13 q13 vssa 2f $ estimate, route to the logic

* LATCH 12
XMPI12 pi12 tap12 vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ input, light tap load
XMPC12 xb12 stop pi12 vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ open while stop low
XMNC12 xb12 stopb ni12 vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ open while stop low
XMNI12 ni12 tap12 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ input, light tap load
XMPO12 q12 xb12 vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ drives the logic buffer
XMNO12 q12 xb12 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ drives the logic buffer
XMPF12 pf12 q12 vddl vddl sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ minimum keeper
XMPH12 xb12 stopb pf12 vddl sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ closes on stop
XMNH12 xb12 stop nf12 vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ closes on stop
XMNF12 nf12 q12 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ minimum keeper
Cq12 q12 vssa 2f $ estimate, route to the logic

* LATCH 11
XMPI11 pi11 tap11 vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ input, light tap load
XMPC11 xb11 stop pi11 vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ open while stop low
XMNC11 xb11 stopb ni11 vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ open while stop low
XMNI11 ni11 tap11 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ input, light tap load
XMPO11 q11 xb11 vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ drives the logic buffer
XMNO11 q11 xb11 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ drives the logic buffer
XMPF11 pf11 q11 vddl vddl sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ minimum keeper
XMPH11 xb11 stopb pf11 vddl sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ closes on stop
XMNH11 xb11 stop nf11 vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ closes on stop
XMNF11 nf11 q11 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ minimum keeper
Cq11 q11 vssa 2f $ estimate, route to the logic

* LATCH 10
XMPI10 pi10 tap10 vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ input, light tap load
XMPC10 xb10 stop pi10 vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ open while stop low
XMNC10 xb10 stopb ni10 vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ open while stop low
XMNI10 ni10 tap10 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ input, light tap load
XMPO10 q10 xb10 vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ drives the logic buffer
XMNO10 q10 xb10 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ drives the logic buffer
XMPF10 pf10 q10 vddl vddl sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ minimum keeper
XMPH10 xb10 stopb pf10 vddl sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ closes on stop
XMNH10 xb10 stop nf10 vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ closes on stop
XMNF10 nf10 q10 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ minimum keeper
Cq10 q10 vssa 2f $ estimate, route to the logic

* LATCH 9
XMPI9 pi9 tap9 vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ input, light tap load
XMPC9 xb9 stop pi9 vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ open while stop low
XMNC9 xb9 stopb ni9 vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ open while stop low
XMNI9 ni9 tap9 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ input, light tap load
XMPO9 q9 xb9 vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ drives the logic buffer
XMNO9 q9 xb9 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ drives the logic buffer
XMPF9 pf9 q9 vddl vddl sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ minimum keeper
XMPH9 xb9 stopb pf9 vddl sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ closes on stop
XMNH9 xb9 stop nf9 vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ closes on stop
XMNF9 nf9 q9 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ minimum keeper
Cq9 q9 vssa 2f $ estimate, route to the logic

* LATCH 8
XMPI8 pi8 tap8 vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ input, light tap load
XMPC8 xb8 stop pi8 vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ open while stop low
XMNC8 xb8 stopb ni8 vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ open while stop low
XMNI8 ni8 tap8 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ input, light tap load
XMPO8 q8 xb8 vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ drives the logic buffer
XMNO8 q8 xb8 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ drives the logic buffer
XMPF8 pf8 q8 vddl vddl sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ minimum keeper
XMPH8 xb8 stopb pf8 vddl sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ closes on stop
XMNH8 xb8 stop nf8 vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ closes on stop
XMNF8 nf8 q8 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ minimum keeper
Cq8 q8 vssa 2f $ estimate, route to the logic

* LATCH 7
XMPI7 pi7 tap7 vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ input, light tap load
XMPC7 xb7 stop pi7 vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ open while stop low
XMNC7 xb7 stopb ni7 vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ open while stop low
XMNI7 ni7 tap7 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ input, light tap load
XMPO7 q7 xb7 vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ drives the logic buffer
XMNO7 q7 xb7 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ drives the logic buffer
XMPF7 pf7 q7 vddl vddl sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ minimum keeper
XMPH7 xb7 stopb pf7 vddl sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ closes on stop
XMNH7 xb7 stop nf7 vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ closes on stop
XMNF7 nf7 q7 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ minimum keeper
Cq7 q7 vssa 2f $ estimate, route to the logic

* LATCH 6
XMPI6 pi6 tap6 vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ input, light tap load
XMPC6 xb6 stop pi6 vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ open while stop low
XMNC6 xb6 stopb ni6 vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ open while stop low
XMNI6 ni6 tap6 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ input, light tap load
XMPO6 q6 xb6 vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ drives the logic buffer
XMNO6 q6 xb6 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ drives the logic buffer
XMPF6 pf6 q6 vddl vddl sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ minimum keeper
XMPH6 xb6 stopb pf6 vddl sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ closes on stop
XMNH6 xb6 stop nf6 vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ closes on stop
XMNF6 nf6 q6 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ minimum keeper
Cq6 q6 vssa 2f $ estimate, route to the logic

* LATCH 5
XMPI5 pi5 tap5 vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ input, light tap load
XMPC5 xb5 stop pi5 vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ open while stop low
XMNC5 xb5 stopb ni5 vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ open while stop low
XMNI5 ni5 tap5 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ input, light tap load
XMPO5 q5 xb5 vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ drives the logic buffer
XMNO5 q5 xb5 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ drives the logic buffer
XMPF5 pf5 q5 vddl vddl sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ minimum keeper
XMPH5 xb5 stopb pf5 vddl sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ closes on stop
XMNH5 xb5 stop nf5 vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ closes on stop
XMNF5 nf5 q5 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ minimum keeper
Cq5 q5 vssa 2f $ estimate, route to the logic

* LATCH 4
XMPI4 pi4 tap4 vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ input, light tap load
XMPC4 xb4 stop pi4 vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ open while stop low
XMNC4 xb4 stopb ni4 vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ open while stop low
XMNI4 ni4 tap4 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ input, light tap load
XMPO4 q4 xb4 vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ drives the logic buffer
XMNO4 q4 xb4 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ drives the logic buffer
XMPF4 pf4 q4 vddl vddl sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ minimum keeper
XMPH4 xb4 stopb pf4 vddl sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ closes on stop
XMNH4 xb4 stop nf4 vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ closes on stop
XMNF4 nf4 q4 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ minimum keeper
Cq4 q4 vssa 2f $ estimate, route to the logic

* LATCH 3
XMPI3 pi3 tap3 vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ input, light tap load
XMPC3 xb3 stop pi3 vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ open while stop low
XMNC3 xb3 stopb ni3 vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ open while stop low
XMNI3 ni3 tap3 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ input, light tap load
XMPO3 q3 xb3 vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ drives the logic buffer
XMNO3 q3 xb3 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ drives the logic buffer
XMPF3 pf3 q3 vddl vddl sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ minimum keeper
XMPH3 xb3 stopb pf3 vddl sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ closes on stop
XMNH3 xb3 stop nf3 vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ closes on stop
XMNF3 nf3 q3 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ minimum keeper
Cq3 q3 vssa 2f $ estimate, route to the logic

* LATCH 2
XMPI2 pi2 tap2 vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ input, light tap load
XMPC2 xb2 stop pi2 vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ open while stop low
XMNC2 xb2 stopb ni2 vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ open while stop low
XMNI2 ni2 tap2 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ input, light tap load
XMPO2 q2 xb2 vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ drives the logic buffer
XMNO2 q2 xb2 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ drives the logic buffer
XMPF2 pf2 q2 vddl vddl sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ minimum keeper
XMPH2 xb2 stopb pf2 vddl sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ closes on stop
XMNH2 xb2 stop nf2 vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ closes on stop
XMNF2 nf2 q2 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ minimum keeper
Cq2 q2 vssa 2f $ estimate, route to the logic

* LATCH 1
XMPI1 pi1 tap1 vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ input, light tap load
XMPC1 xb1 stop pi1 vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ open while stop low
XMNC1 xb1 stopb ni1 vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ open while stop low
XMNI1 ni1 tap1 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ input, light tap load
XMPO1 q1 xb1 vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.0870p ad=0.0870p ps=1.18u pd=1.18u $ drives the logic buffer
XMNO1 q1 xb1 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ drives the logic buffer
XMPF1 pf1 q1 vddl vddl sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ minimum keeper
XMPH1 xb1 stopb pf1 vddl sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ closes on stop
XMNH1 xb1 stop nf1 vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ closes on stop
XMNF1 nf1 q1 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ minimum keeper
Cq1 q1 vssa 2f $ estimate, route to the logic

.ends tap_latches
