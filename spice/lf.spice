.subckt lf vctrl nr vss acq vdd
* R, 10 kohm: two halves, each two of the pump replica's 10 kohm units in parallel
XR1a vctrl rmid vss sky130_fd_pr__res_high_po w=0.69 l=20.12
XR1b vctrl rmid vss sky130_fd_pr__res_high_po w=0.69 l=20.12
XR2a rmid nr vss sky130_fd_pr__res_high_po w=0.69 l=20.12
XR2b rmid nr vss sky130_fd_pr__res_high_po w=0.69 l=20.12

* acquisition switch across the half on nr's side
* A transmission gate, so the top of the window keeps its PMOS when the NMOS runs out
* of gate drive slow and cold. Each device has half-size dummies on both sides, driven
* by the opposite phase, which take back its channel and overlap charge as acq falls.
XMacqb_n acqb acq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMacqb_p acqb acq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMacq_n rmid acq nr vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=6 mult=6 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 30 um with the PMOS: R with acq high within 5% of R/2 slow and cold
XMacq_p rmid acqb nr vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 m=12 mult=12 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 60 um
XMdum_nm rmid acqb rmid vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=3 mult=3 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMdum_nr nr acqb nr vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=3 mult=3 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMdum_pm rmid acq rmid vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 m=6 mult=6 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMdum_pr nr acq nr vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 m=6 mult=6 ad=1.45 as=1.45 pd=10.58 ps=10.58

* C1, 50 pF on stacked MIMs sharing metal4 (nr)
XC1a nr vss sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65 $ 25 pF
XC1b vss nr sky130_fd_pr__cap_mim_m3_2 w=111.65 l=111.65 $ 25 pF

* C2, 1.5 pF, stacked the same way
XC2a vctrl vss sky130_fd_pr__cap_mim_m3_1 w=19.22 l=19.22 $ 0.75 pF
XC2b vss vctrl sky130_fd_pr__cap_mim_m3_2 w=19.22 l=19.22 $ 0.75 pF

* wire loads
Ccw_vctrl vctrl vss 3f
Ccw_nr nr vss 2f
Ccw_rmid rmid vss 2f
Ccw_acqb acqb vss 1f
.ends
