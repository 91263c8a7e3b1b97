* ring: three lvt inverters on vreg, a seven-group thermometer MIM bank on every node, and its decoder
.subckt ring vreg vss band0 band1 band2 out

* The inverters are not starved. Sizes are today's; the bank's MIMs are placeholders
* of 9.5 to 40 fF in steps of 1.27 until the bank is sized against the drawn stage.

* stage 1, n3 to out
XMP1a out n3 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 3 x 10 um against 2 x 10 um: the lvt pfet gives 0.7x the nfet current per um
XMP1b out n3 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP1c out n3 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN1a out n3 vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 0.7 mA at 900 MHz, for noise, under the 1.35 mA budget
XMN1b out n3 vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58

* stage 2, out to n2
XMP2a n2 out vreg vreg sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP2b n2 out vreg vreg sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP2c n2 out vreg vreg sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2a n2 out vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2b n2 out vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58

* stage 3, n2 to n3
XMP3a n3 n2 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP3b n3 n2 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP3c n3 n2 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN3a n3 n2 vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN3b n3 n2 vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58

* decoder on vreg: group k is switched in (t_k high) while the band code is below k
* t1 = NOR3(band0, band1, band2)
XD1P0 d1p0 band0 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum lvt devices: the decoder is static and only drives gates
XD1P1 d1p1 band1 d1p0 vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD1P2 t1 band2 d1p1 vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD1N0 t1 band0 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD1N1 t1 band1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD1N2 t1 band2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* t2 = NOR2(band1, band2)
XD2P0 d2p0 band1 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD2P1 t2 band2 d2p0 vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD2N0 t2 band1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD2N1 t2 band2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* t3 = NOT(band2 OR (band1 AND band0))
XD3P0 d3p band2 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD3P1 t3 band1 d3p vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD3P2 t3 band0 d3p vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD3N0 t3 band2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD3N1 t3 band1 d3n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD3N2 d3n band0 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* t4 = NOT(band2)
XD4P t4 band2 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD4N t4 band2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* t5 = NOT(band2 AND (band1 OR band0))
XD5P0 t5 band2 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD5P1 d5p band1 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD5P2 t5 band0 d5p vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD5N0 t5 band2 d5n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD5N1 d5n band1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD5N2 d5n band0 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* t6 = NAND2(band2, band1)
XD6P0 t6 band2 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD6P1 t6 band1 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD6N0 t6 band2 d6n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD6N1 d6n band1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* t7 = NAND3(band2, band1, band0)
XD7P0 t7 band2 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD7P1 t7 band1 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD7P2 t7 band0 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD7N0 t7 band2 d7n0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD7N1 d7n0 band1 d7n1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD7N2 d7n1 band0 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bank on out
XCo1 out bout_1 sky130_fd_pr__cap_mim_m3_1 w=4.29 l=4.29 $ 40.1 fF
XSo1 bout_1 t1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 270 ohm on, source at vss
XHo1 bout_1 t1 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and weak: holds an off bank node at vreg
XCo2 out bout_2 sky130_fd_pr__cap_mim_m3_1 w=3.78 l=3.78 $ 31.4 fF
XSo2 bout_2 t2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XHo2 bout_2 t2 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCo3 out bout_3 sky130_fd_pr__cap_mim_m3_1 w=3.34 l=3.34 $ 24.8 fF
XSo3 bout_3 t3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XHo3 bout_3 t3 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCo4 out bout_4 sky130_fd_pr__cap_mim_m3_1 w=2.94 l=2.94 $ 19.5 fF
XSo4 bout_4 t4 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XHo4 bout_4 t4 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCo5 out bout_5 sky130_fd_pr__cap_mim_m3_1 w=2.59 l=2.59 $ 15.4 fF
XSo5 bout_5 t5 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XHo5 bout_5 t5 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCo6 out bout_6 sky130_fd_pr__cap_mim_m3_1 w=2.28 l=2.28 $ 12.1 fF
XSo6 bout_6 t6 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XHo6 bout_6 t6 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCo7 out bout_7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0 $ 9.5 fF
XSo7 bout_7 t7 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XHo7 bout_7 t7 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bank on n2
XC21 n2 bn2_1 sky130_fd_pr__cap_mim_m3_1 w=4.29 l=4.29 $ 40.1 fF
XS21 bn2_1 t1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XH21 bn2_1 t1 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC22 n2 bn2_2 sky130_fd_pr__cap_mim_m3_1 w=3.78 l=3.78 $ 31.4 fF
XS22 bn2_2 t2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XH22 bn2_2 t2 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC23 n2 bn2_3 sky130_fd_pr__cap_mim_m3_1 w=3.34 l=3.34 $ 24.8 fF
XS23 bn2_3 t3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XH23 bn2_3 t3 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC24 n2 bn2_4 sky130_fd_pr__cap_mim_m3_1 w=2.94 l=2.94 $ 19.5 fF
XS24 bn2_4 t4 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XH24 bn2_4 t4 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC25 n2 bn2_5 sky130_fd_pr__cap_mim_m3_1 w=2.59 l=2.59 $ 15.4 fF
XS25 bn2_5 t5 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XH25 bn2_5 t5 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC26 n2 bn2_6 sky130_fd_pr__cap_mim_m3_1 w=2.28 l=2.28 $ 12.1 fF
XS26 bn2_6 t6 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XH26 bn2_6 t6 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC27 n2 bn2_7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0 $ 9.5 fF
XS27 bn2_7 t7 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XH27 bn2_7 t7 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bank on n3
XC31 n3 bn3_1 sky130_fd_pr__cap_mim_m3_1 w=4.29 l=4.29 $ 40.1 fF
XS31 bn3_1 t1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XH31 bn3_1 t1 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC32 n3 bn3_2 sky130_fd_pr__cap_mim_m3_1 w=3.78 l=3.78 $ 31.4 fF
XS32 bn3_2 t2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XH32 bn3_2 t2 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC33 n3 bn3_3 sky130_fd_pr__cap_mim_m3_1 w=3.34 l=3.34 $ 24.8 fF
XS33 bn3_3 t3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XH33 bn3_3 t3 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC34 n3 bn3_4 sky130_fd_pr__cap_mim_m3_1 w=2.94 l=2.94 $ 19.5 fF
XS34 bn3_4 t4 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XH34 bn3_4 t4 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC35 n3 bn3_5 sky130_fd_pr__cap_mim_m3_1 w=2.59 l=2.59 $ 15.4 fF
XS35 bn3_5 t5 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XH35 bn3_5 t5 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC36 n3 bn3_6 sky130_fd_pr__cap_mim_m3_1 w=2.28 l=2.28 $ 12.1 fF
XS36 bn3_6 t6 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XH36 bn3_6 t6 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC37 n3 bn3_7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0 $ 9.5 fF
XS37 bn3_7 t7 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XH37 bn3_7 t7 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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
