div8 block bench
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param fin=900e6 enable=1 rise=250p fall=30p
.csparam supply={vdd}

* supplies
Vbench vdd 0 {vdd}
Vdiv8 vdd_div8 0 {vdd}

* clk_hs as the output buffer gives it: the source's edges are picked so that
* the kit inverter's rising and falling edges both land in 50 to 80 ps
Vsource clk_source 0 pulse(0 {vdd} 0 {rise} {fall} {0.5/fin-rise/2-fall/2} {1/fin})
Xdriver clk_source 0 0 vdd vdd clk sky130_fd_sc_hd__inv_4
Cpresc23_in clk 0 5f

Ven en 0 {vdd*enable}
Xdut vdd_div8 0 en clk out div8
Cmlatch_d out 0 5f

.save v(out) i(vdiv8)

.control
set noaskquit
let level = supply/2
set h = "$&level"

* running at 900 MHz
tran 2p 60n 0 10p
meas tran t1 when v(out)=$h rise=1 td=10n
meas tran t5 when v(out)=$h rise=5 td=10n
let period = (t5-t1)/4*1e9
set period_ns = "$&period"
set start = "$&t1"
set stop = "$&t5"
meas tran charge integ i(vdiv8) from=$start to=$stop
let current = -charge/(t5-t1)*1e6
set current_ua = "$&current"
destroy all

* stopped, clk still running
* The charge of the in edges leaves tens of nA of numerical error at a 10 ps step and
* under 1 nA at 2 ps, so this run takes 2 ps and the figure is printed as a magnitude.
alterparam enable=0
reset
tran 1p 30n 0 2p
meas tran charge integ i(vdiv8) from=10n to=30n
let current = -charge/20n*1e9
set off_na = "$&current"
destroy all

* 2 GHz
alterparam enable=1
alterparam fin=2e9
reset
tran 1p 40n 0 5p
meas tran t1 when v(out)=$h rise=1 td=10n
meas tran t5 when v(out)=$h rise=5 td=10n
set fast = 0
if abs((t5-t1)/4 - 8/2e9) < 5p
  set fast = 1
end
destroy all

let div8_period_ns = $period_ns
let idiv8_ua = $current_ua
let idiv8_off_na = abs($off_na)
let div8_ok_2ghz = $fast
print div8_period_ns
print idiv8_ua
print idiv8_off_na
print div8_ok_2ghz
.endc
.end
