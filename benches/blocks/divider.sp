presc23 and pcount block bench
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param fin=900e6 nv=18 rise=250p fall=30p
.param pv={floor(nv/2)} sv={nv-2*floor(nv/2)}
.csparam supply={vdd}

* supplies
Vbench vdd 0 {vdd}
Vdiv vdd_div 0 {vdd}

* clk_hs as the output buffer gives it: the source's edges are picked so that
* the kit inverter's rising and falling edges both land in 50 to 80 ps
Vsource clk_source 0 pulse(0 {vdd} 0 {rise} {fall} {0.5/fin-rise/2-fall/2} {1/fin})
Xdriver clk_source 0 0 vdd vdd clk sky130_fd_sc_hd__inv_4
Cdiv8_in clk 0 5f

* program
Vp0 p0 0 {vdd*(pv-2*floor(pv/2))}
Vp1 p1 0 {vdd*(floor(pv/2)-2*floor(pv/4))}
Vp2 p2 0 {vdd*(floor(pv/4)-2*floor(pv/8))}
Vp3 p3 0 {vdd*floor(pv/8)}
Vs s 0 {vdd*sv}

Xprescaler vdd_div 0 clk mc pclk presc23
Xcounter vdd_div 0 pclk p0 p1 p2 p3 s mc fb pcount
Cpfd_fb fb 0 5f

.save v(fb) v(clk) i(vdiv)

.control
set noaskquit
let level = supply/2
let low = supply/10
let high = supply*0.9
set h = "$&level"
set lo = "$&low"
set hi = "$&high"
set good = 0
set fast = 1

* N = 9 to 18 at 900 MHz
* From the slowest power-up state (count at 1, tc low) the first right fb period starts
* 35 input cycles in, so every measurement starts at 50 ns.
foreach n 9 10 11 12 13 14 15 16 17 18
  alterparam fin=900e6
  alterparam nv=$n
  reset
  let tstop = 50n + 3.2*$n/900e6
  tran 2p $&tstop 0 10p
  meas tran t1 when v(fb)=$h rise=1 td=50n
  meas tran t2 when v(fb)=$h rise=2 td=50n
  meas tran t3 when v(fb)=$h rise=3 td=50n
  let expected = $n/900e6
  if abs(t2-t1-expected) < 10p & abs(t3-t2-expected) < 10p
    let count = $good + 1
    set good = "$&count"
  end
  if $n = 9
    let period = (t3-t1)/2*1e9
    set period9 = "$&period"
  end
  if $n = 18
    let period = (t3-t1)/2*1e9
    set period18 = "$&period"
    set start = "$&t1"
    set stop = "$&t3"
    meas tran charge integ i(vdiv) from=$start to=$stop
    let current = -charge/(t3-t1)*1e6
    set current18 = "$&current"
    meas tran fb_fall when v(fb)=$h fall=1 from=$start
    let width = (fb_fall-t1)*1e9
    set width18 = "$&width"
    meas tran clk_edge trig v(clk) val=$lo rise=10 targ v(clk) val=$hi rise=10
    let edge_ps = clk_edge*1e12
    set edge18 = "$&edge_ps"
    meas tran clk_time when v(clk)=$h rise=10
    let lag = t1-clk_time
    let delay = (lag - floor(lag*900e6)/900e6)*1e12
    set delay18 = "$&delay"
  end
  destroy all
end

* out-of-range P: 2 reads as 4, 12 as 9
alterparam nv=4
reset
tran 2p 85n 0 10p
meas tran t1 when v(fb)=$h rise=1 td=50n
meas tran t2 when v(fb)=$h rise=2 td=50n
let period = (t2-t1)*1e9
set period_p2 = "$&period"
destroy all
alterparam nv=24
reset
tran 2p 105n 0 10p
meas tran t1 when v(fb)=$h rise=1 td=50n
meas tran t2 when v(fb)=$h rise=2 td=50n
let period = (t2-t1)*1e9
set period_p12 = "$&period"
destroy all

* 2 GHz, N = 9 and 18
foreach n 9 18
  alterparam fin=2e9
  alterparam nv=$n
  reset
  let tstop = 50n + 3.2*$n/2e9
  tran 1p $&tstop 0 5p
  meas tran t1 when v(fb)=$h rise=1 td=50n
  meas tran t2 when v(fb)=$h rise=2 td=50n
  meas tran t3 when v(fb)=$h rise=3 td=50n
  let expected = $n/2e9
  if abs(t2-t1-expected) > 10p | abs(t3-t2-expected) > 10p
    set fast = 0
  end
  destroy all
end

let fb_period_n18_ns = $period18
let fb_period_n9_ns = $period9
let idiv_ua = $current18
let n_ok = $good
let p2_period_ns = $period_p2
let p12_period_ns = $period_p12
let presc_ok_2ghz = $fast
let fb_delay_ps = $delay18
let fb_high_ns = $width18
let clk_rise_ps = $edge18
print fb_period_n18_ns
print fb_period_n9_ns
print idiv_ua
print n_ok
print p2_period_ns
print p12_period_ns
print presc_ok_2ghz
print fb_delay_ps
print fb_high_ns
print clk_rise_ps
.endc
.end
