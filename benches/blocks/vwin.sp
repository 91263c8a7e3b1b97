vwin block bench
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param period=20n edge=50p disable=0

* supplies
Vbench vdd 0 {vdd}
Vvwin vdd_vwin 0 {vdd}

* ref clock and enable through kit inverters
Vclk clk_source 0 pulse({vdd} 0 5n {edge} {edge} {period/2-edge} {period})
Xclk_driver clk_source 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
Ven en_source 0 {disable*vdd}
Xen_driver en_source 0 0 vdd vdd en sky130_fd_sc_hd__inv_2

* vctrl: held at vmid, then a slow ramp through the window
Vctrl_source vctrl_source 0 pwl(0 0.75 1u 0.75 1.5u 0.5 13.5u 1.0)
Rfilter vctrl_source vctrl 10k
Cfilter vctrl 0 50p

* preset level near the window's middle; the above comparator's offset is the vwin
* bench's (benches/vwin.py), since this long ramp at the default tolerance misreads it
Vset vset 0 0.7375

Xdut vdd_vwin 0 en clk vctrl vset hi lo above vwin
Clogic_hi hi 0 2f
Clogic_lo lo 0 2f
Clogic_above above 0 2f

.ic v(vctrl)=0.75

.control
set noaskquit
tran 10p 14u 0 200p
let half = mean(v(vdd))/2
set h = "$&half"

* thresholds on the rising ramp
meas tran vlo_v find v(vctrl) when v(lo)=$h fall=1 from=1.5u
meas tran vhi_v find v(vctrl) when v(hi)=$h rise=1 from=1.5u

* kick on the 50 pF node at vmid, worst of ten cycles before the ramp
let kick_worst = 0
let cycle = 0
while cycle < 10
  let from_time = 0.8u + cycle*20n
  let to_time = from_time + 20n
  meas tran kick_top max v(vctrl) from=$&from_time to=$&to_time
  meas tran kick_bottom min v(vctrl) from=$&from_time to=$&to_time
  if kick_top - kick_bottom > kick_worst
    let kick_worst = kick_top - kick_bottom
  end
  let cycle = cycle + 1
end
let kick_uv = kick_worst*1e6

* supply current at vmid
meas tran charge_on integ i(vvwin) from=0.6u to=1u
let ivwin_ua = -charge_on/0.4u*1e6
print vhi_v vlo_v kick_uv ivwin_ua

* leakage with en low
alterparam disable=1
reset
op
let ivwin_off_na = -i(vvwin)*1e9
print ivwin_off_na
.endc
.end
