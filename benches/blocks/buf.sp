buf block bench
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param fin=900e6 swing=1.0 edge=80p enable=1
.csparam supply={vdd}

* supplies
Vbench vbench 0 {vdd}
Vbuf vdd_buf 0 {vdd}
Ven en 0 {vdd*enable}

* ring output: a square on the ring's own rail with the ring's edge time
Vring in 0 pulse(0 {swing} 0 {edge} {edge} {0.5/fin-edge} {1/fin})

Xdut vdd_buf 0 en in clk_hs clk_out buf

* loads as in the loop: presc23 and div8 on clk_hs, the clock root on clk_out
Cclk_hs_estimate clk_hs 0 16f
Xroot clk_out 0 0 vbench vbench root_out sky130_fd_sc_hd__clkbuf_16
Croot_wire clk_out 0 50f

.save v(in) v(clk_hs) v(clk_out) i(vbuf)

.control
set noaskquit
let level = supply/2
set h = "$&level"

* smallest swing at the top frequency: the restorer's input corner has settled by 200 ns
let swing_low = 1.0
alterparam swing = 1.0
reset
tran 2p 230n 0 10p
let half = swing_low/2
set hin = "$&half"
meas tran t1 when v(clk_hs)=$h fall=1 td=200n
meas tran t9 when v(clk_hs)=$h fall=9 td=200n
meas tran r1 when v(clk_hs)=$h rise=1 td=200n
meas tran in1 when v(in)=$hin rise=1 td=200n
let period = (t9-t1)/8
let period_ok = 0
if abs(period - 1/900e6) < 2p
  let period_ok = 1
end
let high_start = r1 - t1
if high_start < 0
  let high_start = high_start + period
end
let duty_hs_pct = 100*(1 - high_start/period)
let delay_hs_ps = (t1 - in1)*1e12
if delay_hs_ps < 0
  let delay_hs_ps = delay_hs_ps + period*1e12
end
set start = "$&t1"
set stop = "$&t9"
meas tran charge integ i(vbuf) from=$start to=$stop
let ibuf_900_ua = -charge/(t9-t1)*1e6
set ok_low = "$&period_ok"
set duty_low = "$&duty_hs_pct"
set delay_low = "$&delay_hs_ps"
set ibuf_low = "$&ibuf_900_ua"
destroy all

* slowest band at the window bottom: 450 MHz, smallest swing
alterparam fin = 450e6
reset
tran 2p 230n 0 10p
meas tran t1 when v(clk_hs)=$h fall=1 td=200n
meas tran t9 when v(clk_hs)=$h fall=9 td=200n
let period = (t9-t1)/8
let period_ok = 0
if abs(period - 1/450e6) < 2p
  let period_ok = 1
end
set ok_450 = "$&period_ok"
destroy all

* fastest band at the clamp: 2 GHz on the largest swing
alterparam fin = 2e9
alterparam swing = 1.6
alterparam edge = 50p
reset
tran 1p 230n 0 5p
meas tran t1 when v(clk_hs)=$h fall=1 td=200n
meas tran t9 when v(clk_hs)=$h fall=9 td=200n
let period = (t9-t1)/8
let period_ok = 0
if abs(period - 1/2e9) < 2p
  let period_ok = 1
end
set ok_2ghz = "$&period_ok"
destroy all

* disabled, ring still running
alterparam fin = 900e6
alterparam swing = 1.0
alterparam edge = 80p
alterparam enable = 0
reset
tran 2p 60n 0 10p
meas tran charge integ i(vbuf) from=20n to=60n
let current = -charge/40n*1e9
set off_na = "$&current"
meas tran hs_max max v(clk_hs) from=20n to=60n
set hs_max = "$&hs_max"
destroy all

let buf_ok_900 = $ok_low
let buf_ok_450 = $ok_450
let buf_ok_2ghz = $ok_2ghz
let duty_hs_pct = $duty_low
let delay_hs_ps = $delay_low
let ibuf_900_ua = $ibuf_low
let ibuf_off_na = abs($off_na)
let clk_hs_off_max_v = $hs_max
print buf_ok_900
print buf_ok_450
print buf_ok_2ghz
print duty_hs_pct
print delay_hs_ps
print ibuf_900_ua
print ibuf_off_na
print clk_hs_off_max_v
.endc
.end
