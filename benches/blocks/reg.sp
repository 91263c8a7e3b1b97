reg block bench
Xreg vdd 0 en vctrl vreg ib reg

* V0 noise copy: a second offset current on the regulator's own bias line, held at fb's
* level on a quiet supply, read as a voltage of 1 V per A
Vddo vddo 0 {vdd}
Xoffset_copy vddo 0 xreg.xcore.pbias en xreg.xcore.en_b offset_out reg_offset
Voffset offset_out offset_hold 0
Vhold offset_hold 0 0.75
Hoffset offset_noise 0 Voffset 1

* unit current into fb for V0's transfer to vreg
Ifb 0 xreg.xcore.fb dc 0 ac 0

* supply
Vdd vdd 0 {vdd} ac 0

* enable through a driver's resistance with a 100 ps edge
Ven en_drive 0 dc {vdd} pwl(0 {vdd} 1 {vdd} 2 {vdd} 3 {vdd})
Ren en_drive en 1k

* bias block on its own supply, so i(Vdd) is the regulator's alone
Vddb vddb 0 {vdd}
Xbias vddb 0 en ib_cp ib_bias ib_buf bias
Vmib ib ib_bias 0
XMucp ib_cp ib_cp vddb vddb sky130_fd_pr__pfet_01v8 w=2 l=2 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pump's diode
XMubuf ib_buf ib_buf vddb vddb sky130_fd_pr__pfet_01v8 w=2 l=2 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ buffer's diode

* loop filter stand-in, with a series source for steps and ramps
Vctrl vctrl vctrl_step 0.75 ac 0
Vstep vctrl_step 0 dc 0 pwl(0 0 1 0 2 0 3 0)

* Second copy for the loop gain: the core of reg with its sense pin brought out to the
* probe, its own bias block and load. Its supply is held at 0 V outside the loop-gain runs.
Vddl vddl 0 0
Xloop vddl 0 en vctrl vreg_loop sense ib_loop reg_core
Vprobe sense vreg_loop dc 0 ac 0
Iprobe 0 sense dc 0 ac 0
Xbias_loop vddl 0 en ib_cp_loop ib_loop ib_buf_loop bias
XMucp_loop ib_cp_loop ib_cp_loop vddl vddl sky130_fd_pr__pfet_01v8 w=2 l=2 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMubuf_loop ib_buf_loop ib_buf_loop vddl vddl sky130_fd_pr__pfet_01v8 w=2 l=2 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Rring_loop vreg_loop 0 985
Cring_loop vreg_loop 0 200f

* Ring stand-in: 985 ohm draws 1.27 mA at vmid, 200 fF of ring capacitance, and a zero-mean
* 900 MHz square of 1 mA peak for the ripple run. Outside that run the square is empty and
* slowed to 10 MHz, because its edges would otherwise set a breakpoint every 0.55 ns of every run.
Rring vreg 0 985
Cring vreg 0 200f
Iring vreg 0 dc 0 pulse(0 0 0 20p 20p 50n 100n)

.control
set noaskquit
option sparse
op
let vdd_value = v(vdd)
set vdd_nominal = "$&vdd_value"
let vdd_value = v(vdd) - 0.025
set vdd_trough = "$&vdd_value"

* targets, used to size the loads and judge the clamp
set gain = 1.1
set offset = 0.39

* Transfer: G and V0 fitted over the window at 1.4 mA, then the worst error from that line
* over the window at 0.2, 1.4 and 2.7 mA. Loads are resistors sized for each point.
set sum_y = 0
set sum_xy = 0
foreach point 0.55 0.65 0.75 0.85 0.95
  alter Vctrl dc = $point
  let rload = ($offset + $gain * $point) / 1.4e-3
  alter Rring = $&rload
  op
  let sum_y = $sum_y + v(vreg)
  let sum_xy = $sum_xy + $point * v(vreg)
  set sum_y = "$&sum_y"
  set sum_xy = "$&sum_xy"
end
* five points, mean 0.75 V, spread sum 0.1 V^2
let g = ($sum_xy - 0.75 * $sum_y) / 0.1
let v0 = $sum_y / 5 - g * 0.75
let v0_mv = v0 * 1e3
let g_error_pct = (g / $gain - 1) * 100
set g_fit = "$&g"
set v0_fit = "$&v0"
print g v0_mv g_error_pct

* quiescent current at 0.2 and 1.4 mA; the drive branch grows with load, so 2.7 mA is apart
set iq_max = 0
set iq_heavy = 0
set err_max = 0
foreach load 0.2e-3 1.4e-3 2.7e-3
  set err_load = 0
  foreach point 0.55 0.65 0.75 0.85 0.95
    alter Vctrl dc = $point
    let rload = ($offset + $gain * $point) / $load
    set rload = "$&rload"
    alter Rring = $rload
    op
    let err = abs(v(vreg) - $v0_fit - $g_fit * $point) * 1e3
    let iq = (-i(Vdd) - v(vreg) / $rload) * 1e6
    if err gt $err_load
      set err_load = "$&err"
    end
    if $load lt 2e-3
      if iq gt $iq_max
        set iq_max = "$&iq"
      end
    else
      if iq gt $iq_heavy
        set iq_heavy = "$&iq"
      end
    end
  end
  let err = $err_load
  if $load = 0.2e-3
    echo "err_0p2ma_mv = $&err"
  end
  if $load = 1.4e-3
    echo "err_1p4ma_mv = $&err"
  end
  if $load = 2.7e-3
    echo "err_2p7ma_mv = $&err"
  end
  if err gt $err_max
    set err_max = "$&err"
  end
end
let err_max_mv = $err_max
let iq_ua = $iq_max
let iq_2p7ma_ua = $iq_heavy
let ib_ua = i(Vmib) * 1e6
print err_max_mv iq_ua iq_2p7ma_ua ib_ua

* follow range: vctrl swept at the ring stand-in, 10 mV from the fitted line
alter Rring = 985
dc Vctrl 0.3 1.1 0.005
let follow_ok = abs(v(vreg) - $v0_fit - $g_fit * v(vctrl)) lt 0.01
let follow_low_v = vecmin(v(vctrl) + 10 * (1 - follow_ok))
let follow_high_v = vecmax(v(vctrl) - 10 * (1 - follow_ok))
print follow_low_v follow_high_v

* window top at the trough of 50 mVpp supply ripple
alter Vdd dc = $vdd_trough
alter Vctrl dc = 0.95
let rload = ($offset + $gain * 0.95) / 1.4e-3
alter Rring = $&rload
op
let err_trough_mv = abs(v(vreg) - $v0_fit - $g_fit * 0.95) * 1e3
print err_trough_mv

* clamp with vctrl above the window
alter Vdd dc = $vdd_nominal
alter Vctrl dc = 1.1
alter Rring = 985
op
let vclamp_v = v(vreg)
let clamp_margin_mv = (v(vreg) - $v0_fit - $g_fit * 0.95) * 1e3
let iq_clamped_ua = (-i(Vdd) - v(vreg) / 985) * 1e6
print vclamp_v clamp_margin_mv iq_clamped_ua

* bandwidth from vctrl, lowest over the window at each load
alter @Vctrl[acmag] = 1
set bw_light = 1e12
set bw_heavy = 1e12
foreach point 0.55 0.75 0.95
  alter Vctrl dc = $point
  foreach load 0.2e-3 1.4e-3
    let rload = ($offset + $gain * $point) / $load
    alter Rring = $&rload
    ac dec 40 10k 1g
    let half = vm(vreg)[0] / sqrt(2)
    meas ac bw_point when vm(vreg)=$&half fall=1
    if $load lt 1e-3
      if bw_point lt $bw_light
        set bw_light = "$&bw_point"
      end
    else
      if bw_point lt $bw_heavy
        set bw_heavy = "$&bw_point"
      end
    end
  end
end
let bw_mhz_light = $bw_light / 1e6
let bw_mhz_heavy = $bw_heavy / 1e6
print bw_mhz_light bw_mhz_heavy

* same at 2.7 mA, where the pass device leaves saturation at the window top at ss
set bw_top = 1e12
foreach point 0.55 0.75 0.95
  alter Vctrl dc = $point
  let rload = ($offset + $gain * $point) / 2.7e-3
  alter Rring = $&rload
  ac dec 40 10k 1g
  let half = vm(vreg)[0] / sqrt(2)
  meas ac bw_point when vm(vreg)=$&half fall=1
  if bw_point lt $bw_top
    set bw_top = "$&bw_point"
  end
end
let bw_mhz_2p7ma = $bw_top / 1e6
print bw_mhz_2p7ma
alter @Vctrl[acmag] = 0

* Loop gain by Tian's method at the sense pin: a series voltage injection, then a
* shunt current injection, combined as T = (Tv Ti - 1) / (Tv + Ti + 2), which holds
* for any loading on either side of the break. Worst margin over the window at each load.
alter Vddl dc = $vdd_nominal
set pm_min = 360
foreach load 0.2e-3 0.7e-3 1.4e-3 2.7e-3
  set pm_load = 360
  set fc_load = 1e12
  foreach point 0.55 0.75 0.95
    alter Vctrl dc = $point
    let rload = ($offset + $gain * $point) / $load
    alter Rring_loop = $&rload
    alter @Vprobe[acmag] = 1
    ac dec 40 10k 2g
    let tv = -v(vreg_loop) / v(sense)
    set voltage_plot = $curplot
    alter @Vprobe[acmag] = 0
    alter @Iprobe[acmag] = 1
    ac dec 40 10k 2g
    alter @Iprobe[acmag] = 0
    let tv = {$voltage_plot}.tv
    let ti = i(Vprobe) / (1 - i(Vprobe))
    let loop_gain = (tv * ti - 1) / (tv + ti + 2)
    let loop_db = db(loop_gain)
    let loop_deg = 180 / pi * cph(loop_gain)
    meas ac f_cross when loop_db=0 fall=1
    meas ac phase_cross find loop_deg at=f_cross
    let pm = 180 + phase_cross
    if pm lt $pm_load
      set pm_load = "$&pm"
    end
    if f_cross lt $fc_load
      set fc_load = "$&f_cross"
    end
  end
  let pm = $pm_load
  let fc_mhz = $fc_load / 1e6
  if $load = 0.2e-3
    echo "pm_0p2ma_deg = $&pm"
    echo "fc_0p2ma_mhz = $&fc_mhz"
  end
  if $load = 0.7e-3
    echo "pm_0p7ma_deg = $&pm"
    echo "fc_0p7ma_mhz = $&fc_mhz"
  end
  if $load = 1.4e-3
    echo "pm_1p4ma_deg = $&pm"
    echo "fc_1p4ma_mhz = $&fc_mhz"
  end
  if $load = 2.7e-3
    echo "pm_2p7ma_deg = $&pm"
    echo "fc_2p7ma_mhz = $&fc_mhz"
  end
  if pm lt $pm_min
    set pm_min = "$&pm"
  end
end
let pm_min_deg = $pm_min
print pm_min_deg
alter Vddl dc = 0

* supply rejection at 1 MHz and 1.4 mA, lowest over the window
alter @Vdd[acmag] = 1
set psrr_min = 1e3
foreach point 0.55 0.75 0.95
  alter Vctrl dc = $point
  let rload = ($offset + $gain * $point) / 1.4e-3
  alter Rring = $&rload
  ac lin 1 1meg 1meg
  let psrr = -vdb(vreg)
  if psrr lt $psrr_min
    set psrr_min = "$&psrr"
  end
end
alter Vdd dc = $vdd_trough
ac lin 1 1meg 1meg
let psrr_1mhz_db = $psrr_min
let psrr_trough_db = -vdb(vreg)
print psrr_1mhz_db psrr_trough_db
alter Vdd dc = $vdd_nominal
alter @Vdd[acmag] = 0

* output noise at vmid with the ring stand-in
alter Vctrl dc = 0.75
alter Rring = 985
alter @Vctrl[acmag] = 1
noise v(vreg) Vctrl dec 20 10k 25meg
let noise_uv_rms = onoise_total * 1e6
print noise_uv_rms
* density at 1 MHz from a 10 kHz band around it
noise v(vreg) Vctrl lin 2 0.995meg 1.005meg
let noise_1mhz_nv = onoise_total / sqrt(10k) * 1e9
set noise_total = "$&noise_1mhz_nv"
alter @Vctrl[acmag] = 0

* V0's share: the copy's current noise at 1 MHz through fb's transfer to vreg
noise v(offset_noise) Vctrl lin 2 0.995meg 1.005meg
let offset_current_pa = onoise_total / sqrt(10k) * 1e12
set offset_current = "$&offset_current_pa"
alter @Ifb[acmag] = 1
ac lin 1 1meg 1meg
let fb_transfer_kohm = vm(vreg) / 1e3
alter @Ifb[acmag] = 0
let noise_1mhz_nv = $noise_total
let offset_current_pa = $offset_current
let noise_v0_nv = offset_current_pa * fb_transfer_kohm
let noise_rest_nv = sqrt(noise_1mhz_nv * noise_1mhz_nv - noise_v0_nv * noise_v0_nv)
print noise_1mhz_nv offset_current_pa fb_transfer_kohm noise_v0_nv noise_rest_nv

* 20 mV steps of vctrl at the ring stand-in, kept for the loop model
alter Rring = 985
foreach point 0.6 0.75 0.9
  alter Vctrl dc = $point
  alter @Vstep[pwl] = [ 0 0 20n 0 20.05n 0.02 1 0.02 ]
  tran 20p 120n 0 20p
  meas tran before find v(vreg) at=19n
  meas tran after avg v(vreg) from=100n to=120n
  let level = before + 0.9 * (after - before)
  meas tran t90 when v(vreg)=$&level rise=1 from=20n
  meas tran peak max v(vreg) from=20n to=120n
  let overshoot = (peak - after) / (after - before) * 100
  let rise_ns = (t90 - 20n) * 1e9
  if $point = 0.6
    echo "rise_0p6_ns = $&rise_ns"
    echo "overshoot_0p6_pct = $&overshoot"
  end
  if $point = 0.75
    echo "rise_0p75_ns = $&rise_ns"
    echo "overshoot_0p75_pct = $&overshoot"
  end
  if $point = 0.9
    echo "rise_0p9_ns = $&rise_ns"
    echo "overshoot_0p9_pct = $&overshoot"
  end
end

* 20 mV steps at each load, worst of the two window ends
set overshoot_max = 0
foreach load 0.2e-3 0.7e-3 1.4e-3 2.7e-3
  set overshoot_load = 0
  foreach point 0.6 0.9
    alter Vctrl dc = $point
    let rload = ($offset + $gain * $point) / $load
    alter Rring = $&rload
    alter @Vstep[pwl] = [ 0 0 20n 0 20.05n 0.02 1 0.02 ]
    tran 20p 120n 0 20p
    meas tran before find v(vreg) at=19n
    meas tran after avg v(vreg) from=100n to=120n
    meas tran peak max v(vreg) from=20n to=120n
    let overshoot = (peak - after) / (after - before) * 100
    if overshoot gt $overshoot_load
      set overshoot_load = "$&overshoot"
    end
  end
  let overshoot = $overshoot_load
  if $load = 0.2e-3
    echo "overshoot_0p2ma_pct = $&overshoot"
  end
  if $load = 0.7e-3
    echo "overshoot_0p7ma_pct = $&overshoot"
  end
  if $load = 1.4e-3
    echo "overshoot_1p4ma_pct = $&overshoot"
  end
  if $load = 2.7e-3
    echo "overshoot_2p7ma_pct = $&overshoot"
  end
  if overshoot gt $overshoot_max
    set overshoot_max = "$&overshoot"
  end
end
let overshoot_max_pct = $overshoot_max
print overshoot_max_pct
alter @Vstep[pwl] = [ 0 0 1 0 2 0 3 0 ]

* 0.3 V steps of vctrl up and down at the ring stand-in: slewing, time to 99%
alter Vctrl dc = 0.6
alter Rring = 985
alter @Vstep[pwl] = [ 0 0 20n 0 20.1n 0.3 320n 0.3 320.1n 0 ]
tran 50p 620n 0 50p
meas tran high_level avg v(vreg) from=280n to=300n
meas tran low_level avg v(vreg) from=580n to=600n
let up_mark = low_level + 0.99 * (high_level - low_level)
let down_mark = high_level - 0.99 * (high_level - low_level)
meas tran t_up when v(vreg)=$&up_mark rise=1 from=20n
meas tran t_down when v(vreg)=$&down_mark fall=1 from=320n
let settle_up_ns = (t_up - 20n) * 1e9
let settle_down_ns = (t_down - 320n) * 1e9
print settle_up_ns settle_down_ns
alter @Vstep[pwl] = [ 0 0 1 0 2 0 3 0 ]

* 900 MHz switching ripple on vreg
alter Vctrl dc = 0.75
alter Rring = 985
alter @Iring[pulse] = [ -1m 1m 0 20p 20p 535.6p 1.1111n ]
tran 20p 60n 0 20p
meas tran ripple_max max v(vreg) from=50n to=60n
meas tran ripple_min min v(vreg) from=50n to=60n
let ripple_mvpp = (ripple_max - ripple_min) * 1e3
print ripple_mvpp
alter @Iring[pulse] = [ 0 0 0 20p 20p 50n 100n ]

* clamp entered from below at 1 V/us, faster than the pump moves vctrl
alter Vctrl dc = 0.9
alter @Vstep[pwl] = [ 0 0 50n 0 350n 0.3 1 0.3 ]
tran 100p 800n 0 100p
meas tran vclamp_peak_v max v(vreg) from=50n to=800n
meas tran clamp_max max v(vreg) from=600n to=800n
meas tran clamp_min min v(vreg) from=600n to=800n
let clamp_pp_mv = (clamp_max - clamp_min) * 1e3
print vclamp_peak_v clamp_pp_mv
alter @Vstep[pwl] = [ 0 0 1 0 2 0 3 0 ]

* enable: off state, then start-up at vmid
alter Vctrl dc = 0.75
alter Ven dc = 0
op
let vreg_off_mv = v(vreg) * 1e3
let iq_off_ua = -i(Vdd) * 1e6
print vreg_off_mv iq_off_ua
* V0 settles through the divider's capacitors and the offset filter, so start-up runs 12 us
alter @Ven[pwl] = [ 0 0 10n 0 10.1n $vdd_nominal 1 $vdd_nominal ]
tran 5n 12u 0 10n
meas tran on_final avg v(vreg) from=11.5u to=12u
let on_low = on_final * 0.99
let on_near = on_final - 2e-3
meas tran t_on when v(vreg)=$&on_low rise=1
meas tran t_near when v(vreg)=$&on_near rise=last
meas tran on_peak max v(vreg) from=10n to=12u
let t_on_ns = (t_on - 10n) * 1e9
let t_2mv_us = (t_near - 10n) * 1e6
let start_overshoot_mv = (on_peak - on_final) * 1e3
print t_on_ns t_2mv_us start_overshoot_mv
* quiescent current hot: the bias block and the regulator at 125 C, 1.4 mA at the window top
option temp=125
alter Ven dc = $vdd_nominal
alter @Ven[pwl] = [ 0 $vdd_nominal 1 $vdd_nominal 2 $vdd_nominal 3 $vdd_nominal ]
alter Vctrl dc = 0.95
alter Rring = 950
op
let iq_125c_ua = (-i(Vdd) - v(vreg) / 950) * 1e6
let ib_125c_ua = i(Vmib) * 1e6
print iq_125c_ua ib_125c_ua

* V0 and G over temperature at this corner's process and supply, 1.4 mA
foreach temperature -40 27 125
  option temp=$temperature
  alter Vctrl dc = 0.55
  let rload = ($offset + $gain * 0.55) / 1.4e-3
  alter Rring = $&rload
  op
  let low_v = v(vreg)
  set low = "$&low_v"
  alter Vctrl dc = 0.95
  let rload = ($offset + $gain * 0.95) / 1.4e-3
  alter Rring = $&rload
  op
  let g_t = (v(vreg) - $low) / 0.4
  let v0_t = ($low - 0.55 * g_t) * 1e3
  if $temperature = -40
    echo "v0_m40c_mv = $&v0_t"
    echo "g_m40c = $&g_t"
    set v0_cold = "$&v0_t"
  end
  if $temperature = 27
    echo "v0_27c_mv = $&v0_t"
    echo "g_27c = $&g_t"
  end
  if $temperature = 125
    echo "v0_125c_mv = $&v0_t"
    echo "g_125c = $&g_t"
    set v0_hot = "$&v0_t"
  end
end
let v0_coefficient_mv_per_k = ($v0_hot - $v0_cold) / 165
print v0_coefficient_mv_per_k
.endc
.end
