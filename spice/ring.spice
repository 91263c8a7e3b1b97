* ring: three lvt inverters on vreg with a binary MIM band bank on every node
.subckt ring vreg vss band0 band1 band2 out

* The inverters are not starved. At L = 0.35 um and vreg = 1.05 V, source
* resistors cut the top band's speed faster than its gain, and the top band has
* no speed to spare under the extraction allowance.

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

* band bank on out: units 1, 2, 4, each in series with its own switch
XC10a out bank10 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5 $ 88 fF unit
XS10a bank10 band0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 270 ohm on, source at vss so the gate sees the full 1.8 V
XC11a out bank11 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
XC11b out bank11 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
XS11a bank11 band1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS11b bank11 band1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XC12a out bank12 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
XC12b out bank12 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
XC12c out bank12 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
XC12d out bank12 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
XS12a bank12 band2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS12b bank12 band2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS12c bank12 band2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS12d bank12 band2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* band bank on n2: units 1, 2, 4, each in series with its own switch
XC20a n2 bank20 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
XS20a bank20 band0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XC21a n2 bank21 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
XC21b n2 bank21 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
XS21a bank21 band1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS21b bank21 band1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XC22a n2 bank22 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
XC22b n2 bank22 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
XC22c n2 bank22 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
XC22d n2 bank22 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
XS22a bank22 band2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS22b bank22 band2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS22c bank22 band2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS22d bank22 band2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* band bank on n3: units 1, 2, 4, each in series with its own switch
XC30a n3 bank30 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
XS30a bank30 band0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XC31a n3 bank31 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
XC31b n3 bank31 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
XS31a bank31 band1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS31b bank31 band1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XC32a n3 bank32 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
XC32b n3 bank32 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
XC32c n3 bank32 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
XC32d n3 bank32 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
XS32a bank32 band2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS32b bank32 band2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS32c bank32 band2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS32d bank32 band2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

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

* wire loads
Ccw_out out vss 4f
Ccw_n2 n2 vss 4f
Ccw_n3 n3 vss 4f
.ends ring
