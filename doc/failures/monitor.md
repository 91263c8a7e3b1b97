# mlatch and edet: design failures

## Sense amplifier hung mid-rail near the threshold

The first mlatch was a plain StrongARM stage driven by d and its local complement.
When the strobe fell within about 2 ps of the latch's threshold, q first went the
wrong way and only settled 3.5 to 4.4 ns after the strobe, right at the start of
precharge (fine threshold search at tt, 0.02 ps steps). Cause: d and its complement
are full-swing, so once d had settled one input device was off and its side of the
stage had no path to ground; the outputs sat near 0.8 V and 1.4 V with both
cross-coupled devices barely on. Fix: an always-on NMOS (W 0.42, L 0.15) between
the drains of the input pair, the usual static path in sense-amplifier
flip-flops; every decision now settles within 0.7 ns of the strobe, the worst within
0.01 ps of the threshold.

## Decision threshold wandered with the simulator's time step

With ngspice's default tolerances (reltol 1e-3, trtol 7, 1 ns step ceiling) the
latch's threshold moved by up to 2.5 ps from one strobe cycle to the next as the
time grid slid against the edges, which is five strobe steps. A run with a 5 ps
step ceiling showed a clean threshold and no dependence on the previous decision
(less than 0.05 ps), so the circuit was not at fault. Fix: the bench runs with
reltol 2e-4 and trtol 1, which keeps the flicker under 0.2 ps for about 1.3 times
the CPU. On the final circuit the default tolerances put the threshold 2 ps or more
away from that of the 5 ps run, the tighter ones within 0.5 ps, with 0.1 ps of
flicker.
