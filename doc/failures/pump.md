# cp, bias and lf: design failures

## Kit model bins broke scaled current sources
Cause: nf or a wider w moves nfet_01v8 and pfet_01v8 to another model bin. A w=32, nf=32 device gave a current per finger up to 30% away from the w=1 unit, and some combinations (w=4, nf=4 at l=1) stop ngspice with negative Dsub or Vsat.
Fix: every matched device repeats one unit with m and mult. The pull-up in the bias start-up moved from l=20 to l=15, because pfet_01v8 w=0.42 l=20 has a negative Pclm at ss.

## Up switch ran out of headroom
Cause: a single lvt NMOS steering switch had 0.76 V of gate drive at vctrl 0.95 V and vdd 1.71 V. nup rose to 1.32 V and the up current fell by half at 1.0 V.
Fix: every steering switch is an lvt transmission gate.

## Break-before-make steering left nup and ndn floating
Cause: with a NAND and NOR pair per side, the out switch turned off before the dummy switch turned on. The cascode nodes floated for tens of ps and the net charge was -0.9 fC a cycle at 0.75 V, changing with vctrl.
Fix: cross-coupled NAND (NMOS gates) and NOR (PMOS gates) pairs, so the switch being turned on always leads.

## Follower offset became residue
Cause: the 5-transistor follower (lvt PMOS pair at 30 uS) sat 4.5 mV above out at 0.55 V and 4.6 mV below at 0.95 V. Each mV moves about 0.1 fC a cycle through the charge on nup and ndn, so the residue swung from +0.5 to -0.7 fC. Compensation device sizes and a 10 times larger dummy capacitor made no difference.
Fix: folded-cascode follower with an 8 uA tail and 16 um input devices. Offset 0.2 mV, residue 0.03 fC at tt.

## Divider on res_xhigh_po reached a false operating point
Cause: with cal high and hold 2, the operating point settled with the taps near -0.76 V (vhold2 -0.13 V). The res_xhigh_po model has voltage-dependent terms.
Fix: the divider is 24 res_high_po units (w 0.35, l 50), 1.4 uA.

## Idle leg switches leaked into code 1
Cause: the leg switches were l=0.15. At ss, 125 C the 62 idle up units leaked about 70 nA, so code 1 up was 16% above down.
Fix: leg switches and their copies in the references are l=0.5.

## Dummy node railed in the static current test
Cause: with one side held on, the other side's current has nowhere to go but the follower, which can move 2 to 4 uA. dummy went to within 70 mV of vdd and the idle lvt PMOS switches leaked about 0.9 uA from dummy and nup into out and ndn. At ff, 125 C, 1.71 V, down read 10.5% below up (4% with the bias block's larger current).
Fix: an lvt source-follower clamp on each side of dummy, gated from taps 8/24 and 13/24 of vdd. Mismatch there is now 0.05%.
