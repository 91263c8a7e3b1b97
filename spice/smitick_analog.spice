* smitick analog level: the loop, its bias and the jitter monitor

* Four supply pins so that a bench can book each domain's current on its own:
* vdd (bias, detector, pump, window, preset), vdd_reg (regulator and the ring behind it),
* vdd_clk (buffer and feedback divider), vdd_mon (monitor).
.subckt smitick_analog vdd vdd_reg vdd_clk vdd_mon vss en ref_clk
+ p0 p1 p2 p3 s band0 band1 band2
+ code0 code1 code2 code3 code4 code5 cal boost acq drive level0 level1 level2 level3
+ level4 half mon_en strobe clk_out fb wide hi lo above edge

* bias
xbias vdd vss en ib_cp ib_reg ib_buf bias

* detector, pump, filter, window
xpfd vdd vss ref_clk fb up upb dn dnb wide pfd
xcp vdd vss up upb dn dnb ib_cp code0 code1 code2 code3 code4 code5 cal boost vctrl cp
xlf vctrl nr vss acq vdd lf
* The window comparators sense C1's plate: their kick lands on 50 pF there rather
* than on C2's 1.5 pF at vctrl, and between pump pulses the two nodes agree.
xvwin vdd vss en ref_clk nr vset hi lo above vwin

* hop preset onto C1's plate, and the drift comparator's reference
xpreset vdd vss ib_buf drive level0 level1 level2 level3 level4 half nr vset preset

* oscillator
xreg vdd_reg vss en vctrl vreg ib_reg reg
xring vreg vss band0 band1 band2 rout ring
xbuf vdd_clk vss en rout clk_hs clk_out buf

* feedback divider
xpresc vdd_clk vss clk_hs mc pclk presc23
xpcount vdd_clk vss pclk p0 p1 p2 p3 s mc fb pcount

* jitter monitor
xdiv8 vdd_mon vss mon_en clk_hs mon_clk div8
xmlatch vdd_mon vss mon_clk strobe mon_q mlatch
xedet vdd_mon vss strobe mon_q edge edet

* wire loads between blocks
Ccw_vctrl vctrl vss 3f
Ccw_up up vss 2f
Ccw_upb upb vss 2f
Ccw_dn dn vss 2f
Ccw_dnb dnb vss 2f
Ccw_fb fb vss 4f
Ccw_ref ref_clk vss 4f
Ccw_vreg vreg vss 4f
Ccw_rout rout vss 1f
Ccw_clk_hs clk_hs vss 6f
Ccw_pclk pclk vss 2f
Ccw_mc mc vss 2f
Ccw_mon_clk mon_clk vss 3f
Ccw_ib_cp ib_cp vss 3f
Ccw_ib_reg ib_reg vss 3f
Ccw_ib_buf ib_buf vss 3f
Ccw_nr nr vss 4f
Ccw_vset vset vss 2f
.ends smitick_analog
