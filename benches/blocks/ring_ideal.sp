ring on an ideal vreg: bands 7 and 0 at vctrl 0.55, 0.75 and 0.95 V
* vreg = V0 + G x vctrl with V0's temperature coefficient, the regulator targets that
* the ring is sized against; loads as in the ring bench's sweeps
.param v0_27 = 0.39
.param v0_coefficient = 0.75m
.param gain = 1.1
.csparam supply = {vdd}
Bvreg vreg 0 v = {v0_27} + {v0_coefficient} * (temper - 27) + {gain} * v(vctrl)
Vctrl vctrl 0 0.75

* band pins through a driver's resistance
Vband0 band0_drive 0 {vdd}
Vband1 band1_drive 0 {vdd}
Vband2 band2_drive 0 {vdd}
Rband0 band0_drive band0 100
Rband1 band1_drive band1 100
Rband2 band2_drive band2 100

* ring and buffer; the clock root is its input charge
Vdd_clk vdd_clk 0 {vdd}
Ven en 0 {vdd}
Xring vreg 0 band0 band1 band2 rout ring
Xbuf vdd_clk 0 en rout clk_hs clk_out buf
Cclk_hs_estimate clk_hs 0 16f
Croot_input_estimate clk_out 0 7f
Croot_wire clk_out 0 50f
Ccw_rout rout 0 1f
Ccw_clk_hs clk_hs 0 6f
.ic v(rout)=0

.control
let half = supply / 2
* band 7 with the pins high, band 0 with them low
foreach band 7 0
  if $band = 7
    let level = supply
    set stop = 100n
    set step = 10p
  else
    let level = 0
    set stop = 400n
    set step = 40p
  end
  alter Vband0 dc = level
  alter Vband1 dc = level
  alter Vband2 dc = level
  foreach millivolts 550 750 950
    let vctrl_level = $millivolts / 1000
    alter Vctrl dc = vctrl_level
    tran $step $stop 0 $step
    meas tran t_first when v(clk_hs)=$&half rise=10
    meas tran t_last when v(clk_hs)=$&half rise=30
    let f_mhz = 20 / (t_last - t_first) / 1e6
    meas tran i_mean avg i(Bvreg) from=$&t_first to=$&t_last
    let ivreg_ma = -1e3 * i_mean
    echo "f_b{$band}_{$millivolts}mv_mhz = $&f_mhz"
    echo "ivreg_b{$band}_{$millivolts}mv_ma = $&ivreg_ma"
    destroy all
  end
end
.endc
.end
