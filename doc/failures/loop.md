# Loop and lock bench: design failures

## The whole transistor lock ran past 30 minutes
Cause: the deck holds about 1,200 kit transistors (589 of them in the pump's unit
legs), and with 50 time steps an output cycle each step took about 24 ms. The first
lock run at tt (2.3 us, default solver, 20 ps step ceiling) was stopped by signoff at
30 minutes. KLU took a quarter off (54 s for 60 ns against 74 s); a 50 ps ceiling
took another third but moved the feedback edge by 150 ps in 50 ns, and device bypass
moved the first feedback edge by 2.5 ns, so neither was kept.
Fix: the two-run method of the specification (R8). The loop bench runs a settling run
with the transistor detector, pump, filter and window comparators around a
behavioural oscillator and divider fitted to the corner's ring bench, then ten
reference cycles of the whole transistor deck started in lock. The whole transistor
lock stays as `make lock-whole`, whose result is recorded in the README.

## Oscillator gain three times the plan
Cause: the unstarved lvt ring changes 2.1 to 2.4 per volt of vreg near vmid, so Kvco
at N = 18 is 2.98 GHz/V referred to vctrl (ring bench, schematic, tt) against the
plan's 1 GHz/V.
Fix (partial): the code formula holds Icp x Kvco / N, so the pump runs at code 10
(5 uA) and the loop's dynamics are as planned. The static phase error per fC of
residue triples; lowering the ring's gain is open.

## Regulator droop at the preset start
Cause: the lock run starts with the ring held still by its initial condition. When it
starts, the ring's mean current steps from about 0.2 to 0.7 mA and vreg droops by
57 mV for tens of ns (40 pF of decoupling, about 30 MHz of regulator bandwidth), so
the output runs near 780 MHz for the first cycles and the 2 ns start error grows to
6 ns by the third reference cycle.
Fix: none in the circuit yet; the settling time includes it. A started ring at
calibration (cal held) would avoid it in the product.

## Pump current signs in the bench's DC check
Cause: the bench read the pump's up current as -i(vout), but a current into the
node flows through the probe source from plus to minus, so up read -5 uA.
Fix: up is i(vout) and down is -i(vout); the bench stops if either is not positive.

## Repeated pump devices slowed the deck
Cause: the pump's unit legs were first rewritten as repeated kit instances, 589
transistors in all, to keep m= out of the netlist. Its currents were unchanged
(unit 0.5001 uA, mismatch 0.046%), but 60 ns of the whole deck took 113 s against
74 s.
Fix: the pump keeps m= on kit devices only; no subcircuit of the project's own
carries it, and the bias block repeats its devices (same currents, 5.03 and 10.06 uA).

## Excess current at ss with m= in the bias block
Cause: in the check run at ss (1.71 V, 125 C) the vdd domain (bias, detector, pump,
window comparators) drew 4.84 mW against 0.31 mW at tt, with the bias block's kit
devices written with m=. Written as repeated instances, with nothing else in that
deck changed, it drew 0.29 mW; the bias bench at tt gave the same currents both ways.
The mechanism inside ngspice was not traced.
Fix: the bias block repeats its devices. The pump still uses m= and is listed for
the same check at ss.
