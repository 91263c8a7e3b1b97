.subckt preset vdd vss ib drive level0 level1 level2 level3 level4 half nr vset

* reference diode for the bias block's ib_buf, 5 uA, as 161 DAC units
XMib ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 m=161 mult=161 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ every unit a copy of one of these, so the DAC is ib x 65 / 161 with no mirror of its own; 20 um is the kit's longest single device

* DAC: 65 equal units from vdd, gates on ib, two straight into vset and binary groups
* steered into vset or to the foot, so vset = foot + R x ib x (2 + h) / 161 and the foot always carries all 65
XMsp_base vset ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ strong inversion: about 1.1 V of Vsg at 31 nA, 1.4 to 2.1% sigma a unit from the kit's threshold mismatch, against 15% for the 0.42 x 1 units on a shared source
XMsp_half s_half ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsp_0 s_0 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsp_1 s_1 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsp_2 s_2 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsp_3 s_3 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsp_4 s_4 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* steering switches: a group's current source does not care for their resistance, only for the headroom it costs
XMsw_half vset half_b s_half vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one in parallel for every eight units; their gate charge is what a level change puts on vset
XMsw_half_foot dn half s_half vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsw_0 vset level0_b s_0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsw_0_foot dn level0 s_0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsw_1 vset level1_b s_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsw_1_foot dn level1 s_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsw_2 vset level2_b s_2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsw_2_foot dn level2 s_2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsw_3 vset level3_b s_3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsw_3_foot dn level3 s_3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsw_4 vset level4_b s_4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsw_4_foot dn level4 s_4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DAC resistor
XRdac vset dn vss sky130_fd_pr__res_high_po w=0.69 l=436 $ the filter's kind, so the step is the bias current through res_high_po; the length keeps the step of the res_xhigh_po DAC at tt

* foot: weak-inversion diode whose falling Vgs offsets the rising I x R, so the window's middle holds over temperature
XMfoot dn dn vss vss sky130_fd_pr__nfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ carries every unit whatever the code, so its Vgs does not depend on h

* driver reference, 0.5 uA: a quarter of the foot into one unit of the old ib diode
* The driver's legs stay off ib, whose strong-inversion Vsg moves their currents 4 to 1 over temperature.
XMnd ibd dn vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMibd ibd ibd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 x 2 at the old diode's 1 uA a square less half, so the legs below keep their tracking

* control inverters
XMinv_drive_n drive_b drive vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMinv_drive_p drive_b drive vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMinv_half_n half_b half vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinv_half_p half_b half vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMinv_level0_n level0_b level0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinv_level0_p level0_b level0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMinv_level1_n level1_b level1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinv_level1_p level1_b level1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMinv_level2_n level2_b level2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinv_level2_p level2_b level2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMinv_level3_n level3_b level3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinv_level3_p level3_b level3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMinv_level4_n level4_b level4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinv_level4_p level4_b level4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* driver bias: a trickle while drive is low keeps the driver following vset, and drive adds about eighty times as much
XMmh_1 mh ibd vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=20 ad=1.566 as=1.566 pd=11.38 ps=11.38 $ two in series, 40 um long: about 0.05 uA, always on; the output pair stands at some 15 times this when drive is low
XMmh_2 bm ibd mh vdd sky130_fd_pr__pfet_01v8 w=5.4 l=20 ad=1.566 as=1.566 pd=11.38 ps=11.38
XMmd bm ibd ms vdd sky130_fd_pr__pfet_01v8 w=2.55 l=0.5 ad=0.7395 as=0.7395 pd=5.68 ps=5.68 $ 4 to 5 uA while drive is high; a small gate, so that switching it barely moves ibd
XMms ms drive_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch for the drive leg
XMbn bm bm vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ master diode; sinks below copy it one to one
XMbp_n bp bm vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbp bp bp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS master

* input pair and mirror
XMtail tail bm vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail, twice the master
XMin_p x vset tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt and wide, so the tail source keeps its headroom at the window bottom
XMin_n m vdrv tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMld m m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror
XMlo x m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* class AB control: floating pair between x and y, set by two stacked diodes on each side
XMsx x bp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one master into x
XMsy y bm vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one master out of y
XMfp y pb2 x x sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same size as the stacked diodes
XMfn x nb2 y vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpd1 pb1 pb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpd2 pb2 pb2 pb1 pb1 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpds pb2 bm vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnd1 nb1 nb1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMnd2 nb2 nb2 nb1 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMnds nb2 bp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output pair, about eight masters standing; with drive high the switch's resistance in series with C1 gives the loop its zero
XMop vdrv x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four times the diodes' W/L
XMon vdrv y vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* idle compensation: the same zero with drive low, from a small copy of switch and C1
* Without it the trickle loop has -34 to -40 deg of margin and rings at about 8 MHz.
XRcomp vdrv comp vss sky130_fd_pr__res_high_po w=0.69 l=41 $ 20 kohm; with drive high it stands beside the switch's 100 to 260 ohm and barely loads the hop
XCcomp comp vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF: 42 to 54 deg idle margin at a 2.5 to 3 MHz crossover, against 34 to 47 deg for 40 kohm with 2 or 3 pF

* T-switch: driver to mid to nr while drive is high; mid held at the idle driver's vset while drive is low, so the off half into nr has almost no voltage across it
XMs1n vdrv drive mid vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ off nr, so wide
XMs1p vdrv drive_b mid vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ the PMOS carries the window top, where the NMOS has 0.2 V of overdrive
XMs2n mid drive nr vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ narrower than S1 to keep junction area off nr
XMs2p mid drive_b nr vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29.0 as=29.0 pd=200.58 ps=200.58
XMs2d nr drive nr vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29.0 as=29.0 pd=200.58 ps=200.58 $ as wide as S2's PMOS, source and drain on nr: takes back most of the charge S2 leaves on nr when drive falls (3.1 mV at the window top, ss, without it)
XMs3n mid drive_b vdrv vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ from the idle driver, not vset: with mid's junctions on vset's 205 kohm vset followed a level change in 28 to 53 ns, against 8 to 20 ns
XMs3p mid drive vdrv vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads
Ccw_vset vset vss 20f
Ccw_nr nr vss 10f
Ccw_mid mid vss 5f
Ccw_vdrv vdrv vss 5f
Ccw_comp comp vss 2f
Ccw_x x vss 2f
Ccw_y y vss 2f
Ccw_ibd ibd vss 2f
.ends
