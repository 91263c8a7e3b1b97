.subckt bias vdd vss en ib_cp ib_reg ib_buf

* beta multiplier, 5 uA a branch
XMpa_1 vn vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt: two stacked vgs must fit 1.71 V
XMpa_2 vn vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpb_1 vp vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpb_2 vp vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMna vn vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ moderate inversion, 5 uA
XMnb_1 vp vn nr vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K = 4
XMnb_2 vp vn nr vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnb_3 vp vn nr vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnb_4 vp vn nr vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRs nr vss vss sky130_fd_pr__res_high_po w=0.69 l=29.2 $ about 14.3 kohm
XCvn vn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, quiets the mirror gates

* regulator output, sinking from its diode
XMreg_1 ib_reg vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA
XMreg_2 ib_reg vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* matched outputs for the pump and the preset
* ib_cp over ib_buf sets every calibrated bandwidth, so both copy one diode through
* stacks of five in series, each five w=4.6 l=2 in parallel: 25 times the area of
* one w=4 l=2 at the same W/L and kit bin. The same stack copied straight from vn
* lost 7% against XMna from -40 to 125 C, so it gets its own diode fed from vp.
XMpm_1 vm vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMpa, 5 uA
XMpm_2 vm vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMm_1 vm vm ms1 vss sky130_fd_pr__nfet_01v8 w=4.6 l=2 m=5 mult=5 ad=1.334 as=1.334 pd=9.78 ps=9.78 $ diode stack, w trimmed for 5.03 uA at tt
XMm_2 ms1 vm ms2 vss sky130_fd_pr__nfet_01v8 w=4.6 l=2 m=5 mult=5 ad=1.334 as=1.334 pd=9.78 ps=9.78
XMm_3 ms2 vm ms3 vss sky130_fd_pr__nfet_01v8 w=4.6 l=2 m=5 mult=5 ad=1.334 as=1.334 pd=9.78 ps=9.78
XMm_4 ms3 vm ms4 vss sky130_fd_pr__nfet_01v8 w=4.6 l=2 m=5 mult=5 ad=1.334 as=1.334 pd=9.78 ps=9.78
XMm_5 ms4 vm vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=2 m=5 mult=5 ad=1.334 as=1.334 pd=9.78 ps=9.78
XMcp_1 ib_cp vm cps1 vss sky130_fd_pr__nfet_01v8 w=4.6 l=2 m=5 mult=5 ad=1.334 as=1.334 pd=9.78 ps=9.78 $ 5 uA, 0.37% sigma against ib_buf (20 seeds, tt)
XMcp_2 cps1 vm cps2 vss sky130_fd_pr__nfet_01v8 w=4.6 l=2 m=5 mult=5 ad=1.334 as=1.334 pd=9.78 ps=9.78
XMcp_3 cps2 vm cps3 vss sky130_fd_pr__nfet_01v8 w=4.6 l=2 m=5 mult=5 ad=1.334 as=1.334 pd=9.78 ps=9.78
XMcp_4 cps3 vm cps4 vss sky130_fd_pr__nfet_01v8 w=4.6 l=2 m=5 mult=5 ad=1.334 as=1.334 pd=9.78 ps=9.78
XMcp_5 cps4 vm vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=2 m=5 mult=5 ad=1.334 as=1.334 pd=9.78 ps=9.78
XMbuf_1 ib_buf vm bufs1 vss sky130_fd_pr__nfet_01v8 w=4.6 l=2 m=5 mult=5 ad=1.334 as=1.334 pd=9.78 ps=9.78
XMbuf_2 bufs1 vm bufs2 vss sky130_fd_pr__nfet_01v8 w=4.6 l=2 m=5 mult=5 ad=1.334 as=1.334 pd=9.78 ps=9.78
XMbuf_3 bufs2 vm bufs3 vss sky130_fd_pr__nfet_01v8 w=4.6 l=2 m=5 mult=5 ad=1.334 as=1.334 pd=9.78 ps=9.78
XMbuf_4 bufs3 vm bufs4 vss sky130_fd_pr__nfet_01v8 w=4.6 l=2 m=5 mult=5 ad=1.334 as=1.334 pd=9.78 ps=9.78
XMbuf_5 bufs4 vm vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=2 m=5 mult=5 ad=1.334 as=1.334 pd=9.78 ps=9.78

* start-up
XMsu1 xs1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tens of nA once started
XMsu2 xs vn xs1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsd xs vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds xs low when running
XMst vp xs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* enable
XMeninvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMeninvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMoffp vp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMoffn vn enb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMoffm vm enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoffs xs enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads
Ccw_vn vn vss 5f
Ccw_vp vp vss 3f
Ccw_nr nr vss 1f
Ccw_xs xs vss 1f
Ccw_vm vm vss 3f
.ends
