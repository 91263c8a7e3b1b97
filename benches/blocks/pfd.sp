pfd block bench
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param period=20n offset=0 start=5n edge=50p

* supplies
Vbench vdd 0 {vdd}
Vpfd vdd_pfd 0 {vdd}

* ref and fb through kit inverters
Vref ref_source 0 pulse({vdd} 0 {start} {edge} {edge} {period/2-edge} {period})
Vfb fb_source 0 pulse({vdd} 0 {start+offset} {edge} {edge} {period/2-edge} {period})
Xref_driver ref_source 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2
Xfb_driver fb_source 0 0 vdd vdd fb sky130_fd_sc_hd__inv_2

Xdut vdd_pfd 0 ref fb up upb dn dnb wide pfd

* pump switch gate estimate on each output, lock detector flop on wide
Cpump_gate_up up 0 10f
Cpump_gate_upb upb 0 10f
Cpump_gate_dn dn 0 10f
Cpump_gate_dnb dnb 0 10f
Cdetector_flop wide 0 2f

.control
set noaskquit

* A 20 ps step limit stops ngspice with "timestep too small" at a pulse corner
* (offset 1.5 ns, tt); 25 ps runs at every corner.

* aligned: reset width and supply current
alterparam offset=0
reset
tran 2p 130n 0 25p
let half = mean(v(vdd))/2
set h = "$&half"
meas tran up_reset trig v(up) val=$h rise=5 targ v(up) val=$h fall=5
meas tran dn_reset trig v(dn) val=$h rise=5 targ v(dn) val=$h fall=5
meas tran charge integ i(vpfd) from=25n to=125n
let reset_ps = min(up_reset, dn_reset)*1e12
let ipfd_ua = -charge/100n*1e6
print reset_ps ipfd_ua

* 1 ns: up width and output skew
alterparam offset=1n
reset
tran 2p 130n 0 25p
meas tran up_width trig v(up) val=$h rise=5 targ v(up) val=$h fall=5
meas tran up_rise when v(up)=$h rise=5
meas tran upb_fall when v(upb)=$h fall=5
meas tran up_fall when v(up)=$h fall=5
meas tran upb_rise when v(upb)=$h rise=5
meas tran dn_rise when v(dn)=$h rise=5
meas tran dnb_fall when v(dnb)=$h fall=5
meas tran dn_fall when v(dn)=$h fall=5
meas tran dnb_rise when v(dnb)=$h rise=5
let up_1ns_ps = up_width*1e12
let skews = vector(4)
let skews[0] = abs(up_rise - upb_fall)
let skews[1] = abs(up_fall - upb_rise)
let skews[2] = abs(dn_rise - dnb_fall)
let skews[3] = abs(dn_fall - dnb_rise)
let skew_ps = vecmax(skews)*1e12
print up_1ns_ps skew_ps

* wide with ref leading and with fb leading
set wide_1p5 = 0
foreach shift 1.5n -1.5n
  alterparam offset=$shift
  reset
  tran 2p 130n 0 25p
  meas tran wide_max max v(wide) from=95n to=125n
  if wide_max > $h
    set wide_1p5 = 1
  end
end
set wide_2p5 = 1
foreach shift 2.5n -2.5n
  alterparam offset=$shift
  reset
  tran 2p 130n 0 25p
  meas tran wide_min min v(wide) from=95n to=125n
  if wide_min < $h
    set wide_2p5 = 0
  end
end
echo wide_at_1p5 = $wide_1p5
echo wide_at_2p5 = $wide_2p5
.endc
.end
