charge pump block bench
* pump into the loop filter, vctrl held by a source through rhold; up and dn through kit inverters
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vh=0.75 rh=1m
.param upon=0 uppulse=0 dnon=0 dnpulse=0
.param c0=0 c1=1 c2=1 c3=1 c4=1 c5=0
.param calon=0 boost=0 acq=0
.param tw=200p tedge=50p tref=20n

* supplies: pump, bias, drivers
Vcp vddc 0 {vdd}
Vbias vddb 0 {vdd}
Vdrv vddd 0 {vdd}

Xbias vddb 0 vddb ib_cp ib_reg ib_buf bias
XMureg_1 ib_reg ib_reg vddb vddb sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMureg_2 ib_reg ib_reg vddb vddb sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMureg_3 ib_reg ib_reg vddb vddb sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMureg_4 ib_reg ib_reg vddb vddb sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMureg_5 ib_reg ib_reg vddb vddb sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMureg_6 ib_reg ib_reg vddb vddb sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMureg_7 ib_reg ib_reg vddb vddb sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMureg_8 ib_reg ib_reg vddb vddb sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMureg_9 ib_reg ib_reg vddb vddb sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMureg_10 ib_reg ib_reg vddb vddb sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMubuf_1 ib_buf ib_buf vddb vddb sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMubuf_2 ib_buf ib_buf vddb vddb sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMubuf_3 ib_buf ib_buf vddb vddb sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMubuf_4 ib_buf ib_buf vddb vddb sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMubuf_5 ib_buf ib_buf vddb vddb sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* up and dn: each rail and its complement through two inverters, as from the detector
Vup pu 0 pulse({vdd*upon} {vdd*uppulse} 2n {tedge} {tedge} {tw} {tref})
Vupb pub 0 pulse({vdd*(1-upon)} {vdd*(1-uppulse)} 2n {tedge} {tedge} {tw} {tref})
Vdn pd 0 pulse({vdd*dnon} {vdd*dnpulse} 2n {tedge} {tedge} {tw} {tref})
Vdnb pdb 0 pulse({vdd*(1-dnon)} {vdd*(1-dnpulse)} 2n {tedge} {tedge} {tw} {tref})
Xd1 pu 0 0 vddd vddd pu1 sky130_fd_sc_hd__inv_2
Xd2 pu1 0 0 vddd vddd up sky130_fd_sc_hd__inv_2
Xd3 pub 0 0 vddd vddd pub1 sky130_fd_sc_hd__inv_2
Xd4 pub1 0 0 vddd vddd upb sky130_fd_sc_hd__inv_2
Xd5 pd 0 0 vddd vddd pd1 sky130_fd_sc_hd__inv_2
Xd6 pd1 0 0 vddd vddd dn sky130_fd_sc_hd__inv_2
Xd7 pdb 0 0 vddd vddd pdb1 sky130_fd_sc_hd__inv_2
Xd8 pdb1 0 0 vddd vddd dnb sky130_fd_sc_hd__inv_2

* static controls
Vc0 code0 0 {vdd*c0}
Vc1 code1 0 {vdd*c1}
Vc2 code2 0 {vdd*c2}
Vc3 code3 0 {vdd*c3}
Vc4 code4 0 {vdd*c4}
Vc5 code5 0 {vdd*c5}
Vcal cal 0 {vdd*calon}
Vboost boost 0 {vdd*boost}
Vacq acq 0 {vdd*acq}

Xcp vddc 0 up upb dn dnb ib_cp code0 code1 code2 code3 code4 code5 cal boost vctrl cp
Xlf vctrl nr 0 acq vddc lf
Rhold vctrl vhold {rh}
Vhold vhold 0 {vh}


* filter copy for its resistance
Vac rtest 0 dc 0 ac 1
Xlfr rtest 0 0 acq vddc lf

.option method=trap reltol=1e-4 chgtol=1e-17
.control

* code 30, up then down, over the window
alterparam upon=1
reset
dc Vhold 0.55 0.95 0.01
let iup = i(Vhold)
alterparam upon=0
alterparam dnon=1
reset
dc Vhold 0.55 0.95 0.01
let idn = -i(Vhold)
let iup = dc1.iup
let icp_up = iup[20]*1e6
let icp_dn = idn[20]*1e6
let mismatch = vecmax(abs(iup - idn)/(0.5*(iup + idn)))*100
let icp_avg = 0.5*(iup[20] + idn[20])
set icp_up_ua = $&icp_up
set icp_dn_ua = $&icp_dn
set mismatch_pct = $&mismatch
set icp_avg = $&icp_avg
let iup_lo = iup[0]*1e6
let idn_lo = idn[0]*1e6
let iup_hi = iup[40]*1e6
let idn_hi = idn[40]*1e6
set icp_up_lo_ua = $&iup_lo
set icp_dn_lo_ua = $&idn_lo
set icp_up_hi_ua = $&iup_hi
set icp_dn_hi_ua = $&idn_hi

* unit: code 1
alterparam c1=0
alterparam c2=0
alterparam c3=0
alterparam c4=0
alterparam c0=1
alterparam dnon=0
alterparam upon=1
reset
op
let unit_up = i(Vhold)
set unit_up = $&unit_up
alterparam upon=0
alterparam dnon=1
reset
op
let unit = 0.5*($unit_up - i(Vhold))*1e6
set unit_ua = $&unit

* filter resistance, then Icp x R at code 30
alterparam c0=0
alterparam c1=1
alterparam c2=1
alterparam c3=1
alterparam c4=1
alterparam dnon=0
reset
ac lin 1 100meg 100meg
let rlf = 1/real(-i(Vac))
let rk = rlf/1000
let icpr = $icp_avg*rlf
set r_kohm = $&rk
set icp_r_v = $&icpr

* idle: supply current, and what reaches out at the window ends
op
let isup = -i(Vcp)*1e6
set icp_supply_ua = $&isup
dc Vhold 0.55 0.95 0.4
let leak = vecmax(abs(i(Vhold)))*1e12
set ileak_pa = $&leak

* residue: up and dn pulsed together for tw each reference cycle
alterparam uppulse=1
alterparam dnpulse=1
reset
tran 1p 62n 0 2p
meas tran qcycle integ i(Vhold) from=41n to=61n
let residue = abs(qcycle)*1e15
set residue_fc = $&residue

* code 30 at boost, up then down, over the window
alterparam uppulse=0
alterparam dnpulse=0
alterparam boost=1
alterparam upon=1
reset
dc Vhold 0.55 0.95 0.01
let biup = i(Vhold)
set boostplot = $curplot
alterparam upon=0
alterparam dnon=1
reset
dc Vhold 0.55 0.95 0.01
let bidn = -i(Vhold)
let biup = {$boostplot}.biup
let boost_up = biup[20]*1e6
let boost_dn = bidn[20]*1e6
let boost_mismatch = vecmax(abs(biup - bidn)/(0.5*(biup + bidn)))*100
let boost_ratio = 0.5*(biup[20] + bidn[20])/$icp_avg
set icp_boost_up_ua = $&boost_up
set icp_boost_dn_ua = $&boost_dn
set boost_mismatch_pct = $&boost_mismatch
set boost_ratio = $&boost_ratio

* cal high with both sides on: what still reaches out over the window
alterparam upon=1
alterparam calon=1
reset
dc Vhold 0.55 0.95 0.4
let calleak = vecmax(abs(i(Vhold)))*1e12
set ileak_cal_pa = $&calleak
alterparam boost=0
alterparam calon=0
alterparam dnon=0
alterparam upon=0

* one side on at code 63, 1.71 V and the run's own temperature (slow and cold, fast
* and hot in `make crossings`). The idle side's current then flows through dummy, so
* the follower carries it.
alterparam vdd=1.71
alterparam calon=0
alterparam rh=1m
alterparam c0=1
alterparam c1=1
alterparam c2=1
alterparam c3=1
alterparam c4=1
alterparam c5=1
alterparam upon=0
alterparam dnon=0
reset
dc Vhold 0.55 0.95 0.01
let idle_offset = vecmax(abs(v(xcp.dummy) - v(vctrl)))*1000
* the follower's PMOS input pair: its tail source's headroom to vdd
let tail_p = v(vddc) - v(xcp.ftail)
let headroom = vecmin(tail_p)*1000
set follower_offset_mv = $&idle_offset
set follower_headroom_mv = $&headroom
alterparam upon=1
reset
dc Vhold 0.55 0.95 0.01
let one_up = i(Vhold)
let one_offset_up = vecmax(abs(v(xcp.dummy) - v(vctrl)))*1000
set upplot = $curplot
alterparam upon=0
alterparam dnon=1
reset
dc Vhold 0.55 0.95 0.01
let one_dn = -i(Vhold)
let one_offset_dn = vecmax(abs(v(xcp.dummy) - v(vctrl)))*1000
let one_up = {$upplot}.one_up
let one_offset_up = {$upplot}.one_offset_up
let one_mismatch = vecmax(abs(one_up - one_dn)/(0.5*(one_up + one_dn)))*100
let one_offset = 0.5*(one_offset_up + one_offset_dn + abs(one_offset_up - one_offset_dn))
let low_up = vecmin(one_up)
let low_dn = vecmin(one_dn)
let one_carried = 0.5*(low_up + low_dn - abs(low_up - low_dn))*1e6
set one_side_mismatch_pct = $&one_mismatch
set one_side_offset_mv = $&one_offset
set follower_current_ua = $&one_carried

echo unit_ua = $unit_ua
echo icp_up_ua = $icp_up_ua
echo icp_dn_ua = $icp_dn_ua
echo icp_up_lo_ua = $icp_up_lo_ua
echo icp_dn_lo_ua = $icp_dn_lo_ua
echo icp_up_hi_ua = $icp_up_hi_ua
echo icp_dn_hi_ua = $icp_dn_hi_ua
echo mismatch_pct = $mismatch_pct
echo r_kohm = $r_kohm
echo icp_r_v = $icp_r_v
echo icp_supply_ua = $icp_supply_ua
echo ileak_pa = $ileak_pa
echo residue_fc = $residue_fc
echo icp_boost_up_ua = $icp_boost_up_ua
echo icp_boost_dn_ua = $icp_boost_dn_ua
echo boost_mismatch_pct = $boost_mismatch_pct
echo boost_ratio = $boost_ratio
echo ileak_cal_pa = $ileak_cal_pa
echo follower_offset_mv = $follower_offset_mv
echo follower_headroom_mv = $follower_headroom_mv
echo one_side_mismatch_pct = $one_side_mismatch_pct
echo one_side_offset_mv = $one_side_offset_mv
echo follower_current_ua = $follower_current_ua
.endc
.end
