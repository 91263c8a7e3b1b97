bias block output match
* ib_cp and ib_buf sink from diodes like their users' (the pump's XMib, the preset's ib diode)

Vdd vdd 0 {vdd}
Xbias vdd 0 vdd ib_cp ib_reg ib_buf bias
Vmcp ucp ib_cp 0
XMucp ucp ucp vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=8 m=5 mult=5 ad=4.06 as=4.06 pd=28.58 ps=28.58
Vmbuf ubuf ib_buf 0
XMubuf ubuf ubuf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vmreg ureg ib_reg 0
XMureg ureg ureg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=10 mult=10 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
op
let ib_cp_ua = i(Vmcp)*1e6
let ib_buf_ua = i(Vmbuf)*1e6
let ib_reg_ua = i(Vmreg)*1e6
let ratio_pct = 100*(i(Vmcp)/i(Vmbuf) - 1)
let drain_cp_v = v(ib_cp)
let drain_buf_v = v(ib_buf)
print ib_cp_ua ib_buf_ua ib_reg_ua ratio_pct drain_cp_v drain_buf_v
.endc
.end
