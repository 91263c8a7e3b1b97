# presc23, pcount, div8: design failures met

## fb edge ahead of the load edge (pcount)

To shorten fb's delay, fb was first gated as pclk AND tc. Its rising edge then came one
input cycle before the load edge that ends the count. A hop sweep (p and s switched from
N = 18 to 9 at -1.5 to +2.5 ns around an fb edge, tt) showed the switch point at +0.5 to
+1.0 ns after the fb edge, inside the 0.18 to 0.57 ns clock-to-Q window in which the hop
logic changes p and s: the new N would take effect at once or one count later depending
on the launch time, and a mixed load was possible. Fix: a flop (first) registers tc on
the load edge, and fb = pclk AND first, so fb rises one input cycle after the load edge.
A change from -1.0 ns before an fb edge onward now takes effect at the next count in
both directions (18 to 9 and 9 to 18); fb's delay is unchanged at 218 ps.

## div8 stopped current read 80 nA (bench)

With en = 0 and clk running, the bench first read 82 nA at tt against 1.6 nA of DC
leakage. The excess was integration error in the charge of the in edges at a 10 ps
maximum step (it fell to 1.6 nA at 2 ps). Fix: the stopped run takes a 2 ps step; the
residual error is under 1 nA, so the figure is printed as a magnitude (ff, -40 C reads
about 1 nA against 0.3 nA of DC leakage).

## Kit inverter's clock edges (benches)

With equal source edges, sky130_fd_sc_hd__inv_4 gave clk a 79 to 85 ps rise and a 34 ps
fall (its hvt PMOS is the weaker side), outside 50 to 80 ps. Fix: source rise 250 ps and
fall 30 ps, giving 79 ps rise and 66 ps fall at tt.
