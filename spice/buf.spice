* buf: restores the ring swing to 1.8 V CMOS and drives the clock loads
.subckt buf vdd vss en in clk_hs clk_out

* The restorer is an inverter biased at its own trip point through XRF, so an
* AC-coupled swing of a few hundred mV switches it whatever vreg is.
XCC in x sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 53 fF, nearly all of the swing reaches x
XMRP r x rp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMRN r x rn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 25 uA at the trip point
XRF r x vss sky130_fd_pr__res_high_po w=0.35 l=50 $ 51 kohm, input corner near 55 MHz

* enable: the restorer draws nothing while en is low
XMEP rp enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMEN rn en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate: high while en is low, so both outputs rest low
XMAP1 gated r vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMAP2 gated en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMAN1 gated r stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMAN2 stack en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* clk_hs to presc23 and div8
XMHP clk_hs gated vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMHN clk_hs gated vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ about 25 fF load

* clk_out chain into the clock root
XMC1P drive1 gated vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMC1N drive1 gated vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC2P drive2 drive1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMC2N drive2 drive1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMC3P clk_out drive2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ clkbuf_16 input and 50 fF
XMC3N clk_out drive2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads
Ccw_x x vss 1f
Ccw_r r vss 1f
Ccw_gated gated vss 2f
Ccw_drive1 drive1 vss 1f
Ccw_drive2 drive2 vss 1f
Ccw_clk_hs clk_hs vss 3f
Ccw_clk_out clk_out vss 5f
.ends buf
