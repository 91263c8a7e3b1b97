.subckt lf vctrl nr vss acq
* R, 10 kohm: two halves, each two of the pump replica's 10 kohm units in parallel
XR1a vctrl rmid vss sky130_fd_pr__res_high_po w=0.69 l=20.12
XR1b vctrl rmid vss sky130_fd_pr__res_high_po w=0.69 l=20.12
XR2a rmid nr vss sky130_fd_pr__res_high_po w=0.69 l=20.12
XR2b rmid nr vss sky130_fd_pr__res_high_po w=0.69 l=20.12

* acquisition switch across the half on nr's side
* lvt NMOS alone, because the filter has no supply; 40 um keeps it under 250 ohm at
* the window top, slow and cold at 1.71 V, so R with it stays within 10% of R/2.
XMacq rmid acq nr vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58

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
.ends
