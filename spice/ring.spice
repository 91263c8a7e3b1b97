* ring: three lvt inverters on vreg, a seven-group thermometer MIM bank on every node
.subckt ring vreg vss band0 band1 band2 out

* Group k is switched in while the band code is below k, so code 7 runs with no
* group and code 0 with all seven. The band pins swing to 1.8 V, above vreg, which
* only holds the decoder's pfets off harder.

* decoder: t1 = NOR3(band0, band1, band2)
XMD1P0 d1a band0 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ lvt: the standard pfet's |Vth| near 1 V would sit below threshold on vreg
XMD1P1 d1b band1 d1a vreg sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD1P2 t1 band2 d1b vreg sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD1N0 t1 band0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, drives only switch and holder gates
XMD1N1 t1 band1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD1N2 t1 band2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* t2 = NOR2(band1, band2)
XMD2P1 d2a band1 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD2P2 t2 band2 d2a vreg sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD2N1 t2 band1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD2N2 t2 band2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* t3 = NOT(band2 OR (band1 AND band0))
XMD3P2 d3a band2 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD3P1 t3 band1 d3a vreg sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD3P0 t3 band0 d3a vreg sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD3N2 t3 band2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD3N1 t3 band1 d3b vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD3N0 d3b band0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* t4 = NOT(band2)
XMD4P2 t4 band2 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD4N2 t4 band2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* t5 = NOT(band2 AND (band1 OR band0))
XMD5P2 t5 band2 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD5P1 d5a band1 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD5P0 t5 band0 d5a vreg sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD5N2 t5 band2 d5b vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD5N1 d5b band1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD5N0 d5b band0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* t6 = NAND2(band2, band1)
XMD6P2 t6 band2 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD6P1 t6 band1 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD6N2 t6 band2 d6a vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD6N1 d6a band1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* t7 = NAND3(band2, band1, band0)
XMD7P2 t7 band2 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD7P1 t7 band1 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD7P0 t7 band0 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD7N2 t7 band2 d7a vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD7N1 d7a band1 d7b vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD7N0 d7b band0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* The inverters run at L = 0.35 um and are not starved. At 0.7 um the ring runs near
* 620 MHz at 1.25 V with no bank at all, and a foot in each stage raised the flicker
* noise for each unit of charge swing at equal frequency (doc/failures/ring.md).

* stage 1, n3 to out
XMP1a out n3 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=1.547 as=1.547 pd=11.05 ps=11.05 $ 3 x 8 um against 2 x 8 um; drain junctions shared as drawn
XMP1b out n3 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=1.547 as=1.547 pd=11.05 ps=11.05
XMP1c out n3 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=1.547 as=1.547 pd=11.05 ps=11.05
XMN1a out n3 vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ about 1.1 mA from vreg at 900 MHz (tt), under the 1.35 mA budget
XMN1b out n3 vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=1.16 as=2.32 pd=8.29 ps=16.58

* stage 2, out to n2
XMP2a n2 out vreg vreg sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=1.547 as=1.547 pd=11.05 ps=11.05
XMP2b n2 out vreg vreg sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=1.547 as=1.547 pd=11.05 ps=11.05
XMP2c n2 out vreg vreg sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=1.547 as=1.547 pd=11.05 ps=11.05
XMN2a n2 out vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=1.16 as=2.32 pd=8.29 ps=16.58
XMN2b n2 out vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=1.16 as=2.32 pd=8.29 ps=16.58

* stage 3, n2 to n3
XMP3a n3 n2 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=1.547 as=1.547 pd=11.05 ps=11.05
XMP3b n3 n2 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=1.547 as=1.547 pd=11.05 ps=11.05
XMP3c n3 n2 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=1.547 as=1.547 pd=11.05 ps=11.05
XMN3a n3 n2 vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=1.16 as=2.32 pd=8.29 ps=16.58
XMN3b n3 n2 vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=1.16 as=2.32 pd=8.29 ps=16.58

* bank on out
XCo1 out bo_1 sky130_fd_pr__cap_mim_m3_1 w=10.62 l=10.62 $ group 1, 232 fF: sized so that every band step is 1.27 at tt
XSo1 bo_1 t1 vss vss sky130_fd_pr__nfet_01v8 w=7.73 l=0.15 ad=2.242 as=2.242 pd=16.04 ps=16.04 $ 1 um of width for each 30 fF of its group
XHo1 bo_1 t1 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, so it barely loads an off group; holds its bank node at vreg
XCo2 out bo_2 sky130_fd_pr__cap_mim_m3_1 w=9.45 l=9.45 $ group 2, 184 fF
XSo2 bo_2 t2 vss vss sky130_fd_pr__nfet_01v8 w=6.14 l=0.15 ad=1.781 as=1.781 pd=12.86 ps=12.86
XHo2 bo_2 t2 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCo3 out bo_3 sky130_fd_pr__cap_mim_m3_1 w=8.44 l=8.44 $ group 3, 148 fF
XSo3 bo_3 t3 vss vss sky130_fd_pr__nfet_01v8 w=4.91 l=0.15 ad=1.424 as=1.424 pd=10.4 ps=10.4
XHo3 bo_3 t3 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCo4 out bo_4 sky130_fd_pr__cap_mim_m3_1 w=7.55 l=7.55 $ group 4, 119 fF
XSo4 bo_4 t4 vss vss sky130_fd_pr__nfet_01v8 w=3.95 l=0.15 ad=1.145 as=1.145 pd=8.48 ps=8.48
XHo4 bo_4 t4 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCo5 out bo_5 sky130_fd_pr__cap_mim_m3_1 w=6.79 l=6.79 $ group 5, 96 fF
XSo5 bo_5 t5 vss vss sky130_fd_pr__nfet_01v8 w=3.21 l=0.15 ad=0.9309 as=0.9309 pd=7 ps=7
XHo5 bo_5 t5 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCo6 out bo_6 sky130_fd_pr__cap_mim_m3_1 w=6.24 l=6.24 $ group 6, 82 fF
XSo6 bo_6 t6 vss vss sky130_fd_pr__nfet_01v8 w=2.72 l=0.15 ad=0.7888 as=0.7888 pd=6.02 ps=6.02
XHo6 bo_6 t6 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCo7 out bo_7 sky130_fd_pr__cap_mim_m3_1 w=6.06 l=6.06 $ group 7, 77 fF
XSo7 bo_7 t7 vss vss sky130_fd_pr__nfet_01v8 w=2.57 l=0.15 ad=0.7453 as=0.7453 pd=5.72 ps=5.72
XHo7 bo_7 t7 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bank on n2
XC21 n2 b2_1 sky130_fd_pr__cap_mim_m3_1 w=10.62 l=10.62
XS21 b2_1 t1 vss vss sky130_fd_pr__nfet_01v8 w=7.73 l=0.15 ad=2.242 as=2.242 pd=16.04 ps=16.04
XH21 b2_1 t1 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC22 n2 b2_2 sky130_fd_pr__cap_mim_m3_1 w=9.45 l=9.45
XS22 b2_2 t2 vss vss sky130_fd_pr__nfet_01v8 w=6.14 l=0.15 ad=1.781 as=1.781 pd=12.86 ps=12.86
XH22 b2_2 t2 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC23 n2 b2_3 sky130_fd_pr__cap_mim_m3_1 w=8.44 l=8.44
XS23 b2_3 t3 vss vss sky130_fd_pr__nfet_01v8 w=4.91 l=0.15 ad=1.424 as=1.424 pd=10.4 ps=10.4
XH23 b2_3 t3 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC24 n2 b2_4 sky130_fd_pr__cap_mim_m3_1 w=7.55 l=7.55
XS24 b2_4 t4 vss vss sky130_fd_pr__nfet_01v8 w=3.95 l=0.15 ad=1.145 as=1.145 pd=8.48 ps=8.48
XH24 b2_4 t4 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC25 n2 b2_5 sky130_fd_pr__cap_mim_m3_1 w=6.79 l=6.79
XS25 b2_5 t5 vss vss sky130_fd_pr__nfet_01v8 w=3.21 l=0.15 ad=0.9309 as=0.9309 pd=7 ps=7
XH25 b2_5 t5 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC26 n2 b2_6 sky130_fd_pr__cap_mim_m3_1 w=6.24 l=6.24
XS26 b2_6 t6 vss vss sky130_fd_pr__nfet_01v8 w=2.72 l=0.15 ad=0.7888 as=0.7888 pd=6.02 ps=6.02
XH26 b2_6 t6 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC27 n2 b2_7 sky130_fd_pr__cap_mim_m3_1 w=6.06 l=6.06
XS27 b2_7 t7 vss vss sky130_fd_pr__nfet_01v8 w=2.57 l=0.15 ad=0.7453 as=0.7453 pd=5.72 ps=5.72
XH27 b2_7 t7 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bank on n3
XC31 n3 b3_1 sky130_fd_pr__cap_mim_m3_1 w=10.62 l=10.62
XS31 b3_1 t1 vss vss sky130_fd_pr__nfet_01v8 w=7.73 l=0.15 ad=2.242 as=2.242 pd=16.04 ps=16.04
XH31 b3_1 t1 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC32 n3 b3_2 sky130_fd_pr__cap_mim_m3_1 w=9.45 l=9.45
XS32 b3_2 t2 vss vss sky130_fd_pr__nfet_01v8 w=6.14 l=0.15 ad=1.781 as=1.781 pd=12.86 ps=12.86
XH32 b3_2 t2 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC33 n3 b3_3 sky130_fd_pr__cap_mim_m3_1 w=8.44 l=8.44
XS33 b3_3 t3 vss vss sky130_fd_pr__nfet_01v8 w=4.91 l=0.15 ad=1.424 as=1.424 pd=10.4 ps=10.4
XH33 b3_3 t3 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC34 n3 b3_4 sky130_fd_pr__cap_mim_m3_1 w=7.55 l=7.55
XS34 b3_4 t4 vss vss sky130_fd_pr__nfet_01v8 w=3.95 l=0.15 ad=1.145 as=1.145 pd=8.48 ps=8.48
XH34 b3_4 t4 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC35 n3 b3_5 sky130_fd_pr__cap_mim_m3_1 w=6.79 l=6.79
XS35 b3_5 t5 vss vss sky130_fd_pr__nfet_01v8 w=3.21 l=0.15 ad=0.9309 as=0.9309 pd=7 ps=7
XH35 b3_5 t5 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC36 n3 b3_6 sky130_fd_pr__cap_mim_m3_1 w=6.24 l=6.24
XS36 b3_6 t6 vss vss sky130_fd_pr__nfet_01v8 w=2.72 l=0.15 ad=0.7888 as=0.7888 pd=6.02 ps=6.02
XH36 b3_6 t6 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC37 n3 b3_7 sky130_fd_pr__cap_mim_m3_1 w=6.06 l=6.06
XS37 b3_7 t7 vss vss sky130_fd_pr__nfet_01v8 w=2.57 l=0.15 ad=0.7453 as=0.7453 pd=5.72 ps=5.72
XH37 b3_7 t7 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* out carries the buffer's input; n2 and n3 carry a copy of it (coupling MIM,
* restorer gates, bias resistor) so the three stages stay matched
XCD2 n2 dummy2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XMDP2 vreg dummy2 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMDN2 vss dummy2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRD2 dummy2 vreg vss sky130_fd_pr__res_high_po w=0.35 l=50
XCD3 n3 dummy3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XMDP3 vreg dummy3 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMDN3 vss dummy3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRD3 dummy3 vreg vss sky130_fd_pr__res_high_po w=0.35 l=50

.ends ring
