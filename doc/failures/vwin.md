# vwin: design failures

## Offset bench over its CPU budget
Cause: the first vwin bench searched the above comparator's trip at three vctrl
points (0.55, 0.75 and 0.95 V) over +-50 mV in 11 halvings, each a 14 ns transient at
10 ps steps from its own operating point. One sample took 8.3 to 12.5 s of ngspice CPU
at tt, about 3.5 CPU minutes for the 20 samples against 1.5 (`signoff sim
signoff/smitick.toml vwin --corner tt -j 3`, schematic).
Fix: one point (0.75 V), +-40 mV in 10 halvings and 20 ps steps. A sample then takes
1.5 to 2.7 s of ngspice CPU, and a corner's 20 samples 41 to 59 s of CPU in all
(signoff included). Over the same 20 samples at tt the sigma stayed at 3.39 mV.

## Above comparator offset
The above comparator is the hi comparator's StrongARM latch with an input pair of
eight times the area (lvt, w=4 l=1 against w=1 l=0.5), because the hi pair alone
spreads about 10.9 mV sigma (design review, row P1). Over 20 mismatch samples (`signoff sim
signoff/smitick.toml vwin --corner X`, commit 322457f, schematic), with vctrl - vset
at the trip as the offset:

| figure | tt | ss | ff |
|---|---|---|---|
| mean | -1.84 mV | -1.86 mV | -2.11 mV |
| sigma (row above_offset_sigma, at most 6 mV) | 3.39 mV | 3.51 mV | 3.43 mV |
| range | -8.09 to +5.20 mV | -8.95 to +5.59 mV | -8.24 to +4.73 mV |
