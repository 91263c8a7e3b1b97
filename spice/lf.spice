.subckt lf vctrl vss
XR1 vctrl nr vss sky130_fd_pr__res_high_po w=0.69 l=20.12 $ 10 kohm, same unit as the pump's replica

* C1, 50 pF on stacked MIMs sharing metal4 (nr)
XC1a nr vss sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65 $ 25 pF
XC1b vss nr sky130_fd_pr__cap_mim_m3_2 w=111.65 l=111.65 $ 25 pF

* C2, 1.5 pF, stacked the same way
XC2a vctrl vss sky130_fd_pr__cap_mim_m3_1 w=19.22 l=19.22 $ 0.75 pF
XC2b vss vctrl sky130_fd_pr__cap_mim_m3_2 w=19.22 l=19.22 $ 0.75 pF

* wire loads
Ccw_vctrl vctrl vss 3f
Ccw_nr nr vss 2f
.ends
