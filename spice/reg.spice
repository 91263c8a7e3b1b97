* reg: supply regulator for the ring, vreg = V0 + G x vctrl

.subckt reg_offset vdd vss pbias en en_b fb

* Offset current I0 out of fb, about 2.7 uA, so V0 = I0 x R2 = 0.39 V. The source mirrors the
* bias line, whose current rises with temperature. Of the two sinks on the filtered gate, the
* standard one follows the diode and the lvt one rises less with temperature, so the lvt
* sink's share (its source resistor) sets V0's coefficient and the source's width sets V0.
XMi0_src i0_diode pbias vdd vdd sky130_fd_pr__pfet_01v8 w=3.9 l=1 ad=1.131 as=1.131 pd=8.38 ps=8.38 $ 2.4 uA, sets V0
XMi0_diode i0_diode i0_diode i0_diode_s vss sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ long for flicker
XRi0_diode i0_diode_s vss vss sky130_fd_pr__res_high_po w=0.5 l=91 $ 60 kohm
XMi0_sink fb i0_gate i0_sink_s vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half the diode
XRi0_sink i0_sink_s vss vss sky130_fd_pr__res_high_po w=0.5 l=182 $ 120 kohm, degenerated for its own noise
XMi0_lvt fb i0_gate i0_lvt_s vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ low threshold: most of its current is above the diode's
XRi0_lvt i0_lvt_s vss vss sky130_fd_pr__res_high_po w=0.5 l=136 $ 90 kohm, sets the coefficient

* Gate filter, near 40 kHz. It keeps the source, the diode and the bias line out of I0 at 1 MHz.
XRi0_filter i0_diode i0_gate vss sky130_fd_pr__res_xhigh_po w=0.35 l=320 $ 2 Mohm
XCi0_filter i0_gate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF
XMi0_off i0_gate en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch

* The filter is shorted for about 2.5 us after en rises, so that the gate follows the diode
* while the bias comes up and only the divider's own time constant is left to settle.
XRdelay en delay vss sky130_fd_pr__res_xhigh_po w=0.35 l=320 $ 2 Mohm
XCdelay delay vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF
XMlate_bp late_b delay vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long: slow input edge
XMlate_bn late_b delay vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long: slow input edge
XMlate_p late late_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMlate_n late late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfast_p1 fast_p en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nor of en_b and late
XMfast_p2 fast late fast_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMfast_n1 fast en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfast_n2 fast late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbypass i0_diode fast i0_gate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ filter short

* wire loads
Ccw_i0_gate i0_gate vss 2f
Ccw_i0_diode i0_diode vss 2f
Ccw_fb_offset fb vss 1f
Ccw_delay delay vss 1f
.ends reg_offset

.subckt reg_core vdd vss en vctrl vreg sense ib

* enable
XMinvp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic inverter
XMinvn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic inverter

* bias from the sink on ib
XMbias ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 10 uA diode, low Vov for the tails
XMbias_on ib en pbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate line only, no DC current
XMbias_off pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirrors off when disabled
XMnbias_src nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2.5 uA
XMnbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, high Vov: quiet fold sinks
XMnbias_off nbias en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch
XMntail_src ntail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2.5 uA
XMntail ntail ntail vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low Vov for the nmos tail
XMntail_off ntail en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch

* cascode bias
XMvcn_src vcn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2.5 uA
XMvcn vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fold nodes near 0.3 V
XMvcp_sink vcp nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.5 uA
XMvcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ top mirror Vsd near 0.4 V

* input stage: complementary pairs folded into one cascode
XMtailp tailp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ 15 uA, gm for supply rejection
XMinp1 fold_n1 vctrl tailp tailp sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 $ wide lvt: on over the whole window at 1.71 V
XMinp2 fold_n2 fb tailp tailp sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 $ wide lvt: on over the whole window at 1.71 V
XMtailn tailn ntail vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ 15 uA, gm for supply rejection
XMinn1 fold_p1 vctrl tailn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ on above about 0.6 V at -40 C
XMinn2 fold_p2 fb tailn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ on above about 0.6 V at -40 C
XMsink1 fold_n1 nbias vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=4 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ about 15 uA, area for flicker
XMsink2 fold_n2 nbias vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=4 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ about 15 uA, area for flicker
XMcasn1 mirror vcn fold_n1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode
XMcasn2 stage1 vcn fold_n2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode
XMtop1 fold_p1 mirror vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ short, keeps the mirror pole high
XMtop2 fold_p2 mirror vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ short, keeps the mirror pole high
XMcasp1 mirror vcp fold_p1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ long for output resistance (supply rejection)
XMcasp2 stage1 vcp fold_p2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ long for output resistance (supply rejection)
XMstage1_off stage1 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch

* Integrator with its zero. The zero resistor is a triode nmos driven by stage1,
* so it falls as the drive transistor's gm rises with load and the crossover stays put.
XCcomp stage1 comp sky130_fd_pr__cap_mim_m3_1 w=30 l=46 $ 2.8 pF
XRzero comp zero vss sky130_fd_pr__res_high_po w=1 l=7.1 $ 2.7 kohm floor at heavy load
XMzero zero stage1 vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.5 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ tracks the drive transistor

* second stage and pass device
XMdrive pgate stage1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 5 uA at 0.2 mA load
XMdiode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2.34 l=0.2 ad=0.6786 as=0.6786 pd=5.26 ps=5.26 $ 1:64 of the pass, gate follows vdd
XMpass vreg pgate vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=0.2 nf=15 ad=23.2 as=23.2 pd=164.64 ps=164.64 $ 1.4 mA in 0.35 V headroom at 1.685 V
XMpass_off pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
XMdischarge vreg en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties the decoupling when off

* Divider of 28 kohm units: R2 of 5 units from sense to fb, R1 of 50 from fb to vss,
* so G = 1 + R2/R1 = 1.1. I0 out of fb adds V0 = I0 x R2.
* The clamp tap sits 44 units up R1, so the clamp holds fb at clamp_ref x 50/44.
XRtop1 sense top1 vss sky130_fd_pr__res_high_po w=1 l=87 $ 28 kohm unit
XRtop2 top1 top2 vss sky130_fd_pr__res_high_po w=1 l=87
XRtop3 top2 top3 vss sky130_fd_pr__res_high_po w=1 l=87
XRtop4 top3 top4 vss sky130_fd_pr__res_high_po w=1 l=87
XRtop5 top4 fb vss sky130_fd_pr__res_high_po w=1 l=87
XRbot1 fb bot49 vss sky130_fd_pr__res_high_po w=1 l=87
XRbot2 bot49 bot48 vss sky130_fd_pr__res_high_po w=1 l=87
XRbot3 bot48 bot47 vss sky130_fd_pr__res_high_po w=1 l=87
XRbot4 bot47 bot46 vss sky130_fd_pr__res_high_po w=1 l=87
XRbot5 bot46 bot45 vss sky130_fd_pr__res_high_po w=1 l=87
XRbot6 bot45 clamp_tap vss sky130_fd_pr__res_high_po w=1 l=87
XRbot7 clamp_tap bot43 vss sky130_fd_pr__res_high_po w=1 l=87
XRbot8 bot43 bot42 vss sky130_fd_pr__res_high_po w=1 l=87
XRbot9 bot42 bot41 vss sky130_fd_pr__res_high_po w=1 l=87
XRbot10 bot41 bot40 vss sky130_fd_pr__res_high_po w=1 l=87
XRbot11 bot40 bot39 vss sky130_fd_pr__res_high_po w=1 l=87
XRbot12 bot39 bot38 vss sky130_fd_pr__res_high_po w=1 l=87
XRbot13 bot38 bot37 vss sky130_fd_pr__res_high_po w=1 l=87
XRbot14 bot37 bot36 vss sky130_fd_pr__res_high_po w=1 l=87
XRbot15 bot36 bot35 vss sky130_fd_pr__res_high_po w=1 l=87
XRbot16 bot35 bot34 vss sky130_fd_pr__res_high_po w=1 l=87
XRbot17 bot34 bot33 vss sky130_fd_pr__res_high_po w=1 l=87
XRbot18 bot33 bot32 vss sky130_fd_pr__res_high_po w=1 l=87
XRbot19 bot32 bot31 vss sky130_fd_pr__res_high_po w=1 l=87
XRbot20 bot31 bot30 vss sky130_fd_pr__res_high_po w=1 l=87
XRbot21 bot30 bot29 vss sky130_fd_pr__res_high_po w=1 l=87
XRbot22 bot29 bot28 vss sky130_fd_pr__res_high_po w=1 l=87
XRbot23 bot28 bot27 vss sky130_fd_pr__res_high_po w=1 l=87
XRbot24 bot27 bot26 vss sky130_fd_pr__res_high_po w=1 l=87
XRbot25 bot26 bot25 vss sky130_fd_pr__res_high_po w=1 l=87
XRbot26 bot25 bot24 vss sky130_fd_pr__res_high_po w=1 l=87
XRbot27 bot24 bot23 vss sky130_fd_pr__res_high_po w=1 l=87
XRbot28 bot23 bot22 vss sky130_fd_pr__res_high_po w=1 l=87
XRbot29 bot22 bot21 vss sky130_fd_pr__res_high_po w=1 l=87
XRbot30 bot21 bot20 vss sky130_fd_pr__res_high_po w=1 l=87
XRbot31 bot20 bot19 vss sky130_fd_pr__res_high_po w=1 l=87
XRbot32 bot19 bot18 vss sky130_fd_pr__res_high_po w=1 l=87
XRbot33 bot18 bot17 vss sky130_fd_pr__res_high_po w=1 l=87
XRbot34 bot17 bot16 vss sky130_fd_pr__res_high_po w=1 l=87
XRbot35 bot16 bot15 vss sky130_fd_pr__res_high_po w=1 l=87
XRbot36 bot15 bot14 vss sky130_fd_pr__res_high_po w=1 l=87
XRbot37 bot14 bot13 vss sky130_fd_pr__res_high_po w=1 l=87
XRbot38 bot13 bot12 vss sky130_fd_pr__res_high_po w=1 l=87
XRbot39 bot12 bot11 vss sky130_fd_pr__res_high_po w=1 l=87
XRbot40 bot11 bot10 vss sky130_fd_pr__res_high_po w=1 l=87
XRbot41 bot10 bot9 vss sky130_fd_pr__res_high_po w=1 l=87
XRbot42 bot9 bot8 vss sky130_fd_pr__res_high_po w=1 l=87
XRbot43 bot8 bot7 vss sky130_fd_pr__res_high_po w=1 l=87
XRbot44 bot7 bot6 vss sky130_fd_pr__res_high_po w=1 l=87
XRbot45 bot6 bot5 vss sky130_fd_pr__res_high_po w=1 l=87
XRbot46 bot5 bot4 vss sky130_fd_pr__res_high_po w=1 l=87
XRbot47 bot4 bot3 vss sky130_fd_pr__res_high_po w=1 l=87
XRbot48 bot3 bot2 vss sky130_fd_pr__res_high_po w=1 l=87
XRbot49 bot2 bot1 vss sky130_fd_pr__res_high_po w=1 l=87
XRbot50 bot1 vss vss sky130_fd_pr__res_high_po w=1 l=87

* The divider is split capacitively in the same ratio, input pair gates included. That
* removes the pole at fb and filters the divider's and I0's noise above about 120 kHz.
XCtop1 sense fb sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 9.1 pF across R2
XCtop2 sense fb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCtop3 sense fb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCtop4 sense fb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCtop5 sense fb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbottom fb vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ 0.6 pF plus 0.3 pF of gates
XCclamp_tap fb clamp_tap sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, takes out the tap's pole (the clamp loop rang)

* V0 current
Xoffset vdd vss pbias en en_b fb reg_offset

* Decoupling, 40 pF as m3_2 stacked over m3_1 (11 sites of 30 x 30 um).
* It is the loop's dominant pole and holds +-1 mA of 900 MHz switching current to 14 mVpp.
XCdec1 vreg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec2 vreg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec3 vreg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec4 vreg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec5 vreg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec6 vreg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec7 vreg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec8 vreg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec9 vreg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec10 vreg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec11 vreg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec12 vreg vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCdec13 vreg vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCdec14 vreg vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCdec15 vreg vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCdec16 vreg vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCdec17 vreg vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCdec18 vreg vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCdec19 vreg vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCdec20 vreg vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCdec21 vreg vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCdec22 vreg vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30

* Clamp. The reference is an nmos diode near its zero-temperature-coefficient current,
* so it moves mostly with process and sits lowest at the fast corners.
XMref_src clamp_ref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2.5 uA
XMref clamp_ref clamp_ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ zero-TC density, 0.89 V at tt
XMclamp_tail clamp_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA, slews the clamp in
XMclamp1 clamp_diode clamp_tap clamp_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched pair
XMclamp2 clamp_out clamp_ref clamp_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched pair
XMclamp_load1 clamp_diode clamp_diode vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
XMclamp_load2 clamp_out clamp_diode vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
XRclamp clamp_out clamp_comp vss sky130_fd_pr__res_high_po w=0.5 l=45 $ 31 kohm, zero of the clamp loop
XCclamp clamp_comp vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.46 pF, short slew into the clamp
XMclamp_off clamp_out en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch
XMclamp_sink stage1 clamp_out vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ outpulls the input stage

* wire loads
Ccw_stage1 stage1 vss 2f
Ccw_pgate pgate vss 3f
Ccw_mirror mirror vss 2f
Ccw_fold_p1 fold_p1 vss 2f
Ccw_fold_p2 fold_p2 vss 2f
Ccw_fold_n1 fold_n1 vss 2f
Ccw_fold_n2 fold_n2 vss 2f
Ccw_tailp tailp vss 2f
Ccw_tailn tailn vss 2f
Ccw_fb fb vss 3f
Ccw_clamp_out clamp_out vss 2f
Ccw_vreg vreg vss 5f

.ends reg_core

* The divider senses vreg through its own pin so that a bench can break the loop there.
.subckt reg vdd vss en vctrl vreg ib
Xcore vdd vss en vctrl vreg vreg ib reg_core
.ends reg
