bias block bench
* vdd ramps 0 to {vdd} in 1 us; each output sinks from a diode-connected user PMOS

Vramp vdd 0 pwl(0 0 1u {vdd})
Vpin vdd vddb 0
Xbias vddb 0 vddb ib_cp ib_reg ib_buf bias

* users
Vmcp ucp ib_cp 0
XMucp ucp ucp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vmreg ureg ib_reg 0
XMureg ureg ureg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=10 mult=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vmbuf ubuf ib_buf 0
XMubuf ubuf ubuf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* disabled copy on its own supply
Voff vdd2 0 {vdd}
Xoff vdd2 0 0 ocp oreg obuf bias
XMocp ocp ocp vdd2 vdd2 sky130_fd_pr__pfet_01v8 w=2 l=2 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMoreg oreg oreg vdd2 vdd2 sky130_fd_pr__pfet_01v8 w=2 l=2 m=10 mult=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMobuf obuf obuf vdd2 vdd2 sky130_fd_pr__pfet_01v8 w=2 l=2 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.option method=trap
.control
tran 2n 4u
meas tran icp avg i(Vmcp) from=3.5u to=4u
meas tran ireg avg i(Vmreg) from=3.5u to=4u
meas tran ibuf avg i(Vmbuf) from=3.5u to=4u
meas tran isup avg i(Vramp) from=3.5u to=4u
meas tran icore avg i(Vpin) from=3.5u to=4u
meas tran ioff avg i(Voff) from=3.5u to=4u
let level = 0.9*icp
meas tran tcross when i(Vmcp)=$&level rise=1
let ib_cp_ua = icp*1e6
let ib_reg_ua = ireg*1e6
let ib_buf_ua = ibuf*1e6
let itotal_ua = -isup*1e6
let icore_ua = icore*1e6
let ioff_na = abs(ioff)*1e9
let tstart_ns = tcross*1e9
print ib_cp_ua ib_reg_ua ib_buf_ua itotal_ua icore_ua ioff_na tstart_ns
.endc
.end
