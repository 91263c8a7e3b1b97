Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it
and were given only the requirements and the plan. They worked concrete cases
through it by reading and by arithmetic on the kit's model parameters and the
standard-cell Liberty; nothing was simulated in the review. A second review of
the plan and the specification added cases C1 to C3. Each finding below has the
failing case, its severity, the fix or the reason for none, and the run or test
that covers it. "Not built yet" means the covering run is listed in
``signoff/pending``.

Severity is *blocks rows* (a row cannot be met without the fix) or *erodes
margin* (a row can be met, but with less margin than the plan claims).

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 25 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The kit's standard PMOS has a threshold near 1.0 V, about 0.1 V more at
       -40 C. At a ring supply of 0.9 V a 900 MHz stage cannot be driven.
     - blocks rows
     - Ring on ``nfet_01v8_lvt`` and ``pfet_01v8_lvt`` at L = 0.35 um, with the
       window bottom chosen from the ring bench.
     - ``ring`` bench prints the threshold and current per um of one ring PMOS
       and NMOS at the window bottom (tt). ss and ff: not run yet.
   * - R2
     - Band ends leave no margin: 450 MHz is out of reach at ff, 900 MHz has no
       margin at ss before extraction, and eight 11% steps span only 2.08:1.
     - blocks rows
     - Bands at vmid bracket every target at every corner, steps near 20%, a
       0.75 extraction allowance on the top band, each band spanning 1.3 steps.
     - ``ring`` bench range and overlap rows (tt in CI; ss and ff run and
       printed). Extracted ring and calibration against the model: not built yet.
   * - R3
     - The first loop had a 2.96 MHz closed-loop bandwidth at tt and up to
       4 MHz at ss, because Icp x R rose with a beta-multiplier current.
     - blocks rows
     - Pump unit current vmid / R_rep with a ``res_high_po`` replica of the
       filter resistor, gain lowered by a quarter, C1 = 50 pF, C2 = 1.5 pF,
       Kvco as a centred difference.
     - Pump block bench prints Icp x R; the loop bench measures Kvco as a
       centred difference. Bandwidth over N and corners: model not built yet.
   * - R4
     - The regulator's input common mode is vctrl itself; a single input pair
       covers only part of the window, and outside it the loop rails.
     - blocks rows
     - Complementary input pair; vreg = G x vctrl within 10 mV over the whole
       window at 1.71 V, -40 C and 125 C.
     - Regulator block bench follow error over the window (tt in the block
       bench, other corners run outside CI).
   * - R5
     - A hop launched on one reference edge reaches the counter one period
       after band and code, and a mixed load such as P = 13 is possible.
     - erodes margin
     - Hop synchronised into the feedback domain; any P outside 4 to 9 decodes
       to a legal count.
     - Divider block bench with P = 2 and P = 12. Hop timing bench: not built
       yet (logic).
   * - R6
     - One count in a 256-cycle window is 3,906 ppm, so a loop slipping every
       6.7 us still reads locked.
     - erodes margin
     - Lock from phase: the detector's ``wide`` flags a cycle longer than about
       2 ns; 2048-cycle counts; window comparators flag vctrl near the edges.
     - Detector block bench prints ``wide`` at 1.5 and 2.5 ns. Lock detector
       case: not built yet (logic).
   * - R7
     - Power booked the ring at vreg and left out the 1.2 mW across the pass
       device.
     - erodes margin
     - Ring booked at vdd; buffer at its real load.
     - ``loop`` bench prints power by supply domain, each at vdd, from the
       ten-cycle transistor run.
   * - R8
     - CPU: the monitor and the loop bench, as planned, ran past the run limit
       and near five hours in all.
     - blocks rows
     - The first loop measures its own lock run; the monitor runs each beat
       edge as its own short run over the cores.
     - ``loop`` bench prints its CPU minutes. The whole transistor lock passed
       30 minutes a corner (35.2, 32.4 and 37.5 CPU minutes a bench on the
       revised oscillator at commit 7749390), so the bench uses the two runs
       (settling run and ten cycles on transistors started in lock); the whole
       lock is ``make lock-whole``, recorded in the README. CI's wall and CPU
       time are in the README: 28 and 30 minutes wall and 175.3 and 179.8 CPU
       minutes in two runs of commit 8d551b9, under the 200 allowed; 44 minutes
       and 223.5 CPU minutes for commit 26a45ad with the hop preset, over it
       (pending ``ci-cpu``). One code has taken from 158.7 to 220.0 CPU minutes
       on this machine from hour to hour (``doc/failures/ci.md``).
   * - R9
     - Counting statistics alone give 7.2% (1 sd) at 5 ps on 16 edges, about
       half the 15% linearity row.
     - erodes margin
     - Seed fixed at 1; the ideal comparator's count is printed beside the
       circuit's on the same edges.
     - ``monitor`` bench; ``make monitor-seeds`` over seeds 1 to 20 at tt
       (``doc/monitor_seeds.md``, commit 45afa2e, schematic): at 5 ps the
       count spreads by 5.8% (1 sd) against the ideal comparator's 6.1%, and
       lin_err_pct exceeds 15% on seeds 16 and 20, the ideal comparator's too
       (listed as monitor-seed-spread).
   * - R10
     - The jitter budget had no regulator line; its noise adds about 9 ps.
     - erodes margin
     - Regulator output noise budgeted at 5 ps; its ``.noise`` enters the model.
     - Regulator block bench prints output noise. Jitter by source: model not
       built yet.
   * - R11
     - At 15 uA each fC of switch residue is 67 ps of static phase error.
     - erodes margin
     - Dummy switches, residue under 0.5 fC.
     - Pump block bench prints the residue. Mismatch bench: not built yet.
   * - R12
     - Nothing held vctrl at the window top; the ring could outrun the
       prescaler and lock the loop up.
     - blocks rows
     - vreg clamped at the window top; the prescaler counts the fastest band
       at the clamp with 10% to spare.
     - Regulator block bench prints the clamp (1.437 V at tt, 1.437 V slow
       and cold, up to 1.535 V with ss devices and R and C low; ``make
       crossings``, commit a456ab8, outside CI); divider block bench counts at 2 GHz
       (4.25 GHz at tt, 3.0 GHz slow and cold, run outside CI). The top band's
       frequency at the clamp and the loop run from above the window: not
       built yet.
   * - R13
     - Below about 1.6 V the kit's gates are slower cold than hot, so the slow
       corner for the ring is the cold one.
     - erodes margin
     - Bands and window sized at both temperatures; the slow-cold crossing run
       on every block.
     - Crossings: not built yet.
   * - R14
     - The ring's fractional gain is 6 to 13 per volt, so the regulator needs
       34 to 40 dB of supply rejection at 1 MHz.
     - blocks rows
     - 40 dB at 1 MHz or the ring gain plus 6 dB; window top set for headroom
       at the ripple's trough.
     - Regulator block bench prints rejection at 1 MHz. Ripple bench: not
       built yet.
   * - C1
     - A drift recalibration at N = 9 at ff opens the loop and tries band 4
       (about 930 MHz) while nothing gates ``clk_out``, so a tile supplied for
       450 MHz gets nearly twice its clock. A hop transient crossing the window
       margin can start the same sequence.
     - blocks rows
     - The window comparators only raise a status flag, qualified by lock.
       Calibration opens the loop only at start-up or on command, with
       ``clk_out`` gated. Bands sized to hold lock over drift.
     - ``logic`` bench: the drift case (flag raised, no recalibration, loop
       stays closed) and the cold start (``clk_gate`` low through calibration).
   * - C2
     - A table filled at -40 C leaves about 3% for drift; after heating to
       125 C a hop to N = 18 lands on a band that no longer reaches, and needs
       a recalibration far longer than 2 us.
     - blocks rows
     - Each band spans one step plus the full temperature and supply drift;
       hop and bandwidth rows run with tables calibrated at the opposite
       temperature extreme.
     - ``model`` bench prints the hop settling and the bandwidth with tables
       calibrated at the opposite temperature extreme at every corner. The
       bandwidth then leaves 1.5 to 3 MHz at ss and ff (pending row
       ``drift-bandwidth``).
   * - C3
     - After a hop that starts 20% off frequency, ``wide`` is high for more
       than four cycles, so lock is lost and ``locked`` returns only after a
       2048-cycle count, about 41 us.
     - erodes margin
     - A hop-done status, set 100 reference cycles after the switch when the
       latest cycles were not wide; the 2048-cycle count stays for initial
       lock and slow loss.
     - ``logic`` bench: all 90 hops read ``hop_done`` and the frequency
       within 0.1%.

Review of the first transistor loop
-----------------------------------

The first closed loop was read by two reviewers with no part in it. One read the
netlists and ran short one-thread checks, the other read the benches, the
measurement code, the tests and the documents and ran the unit tests. A third read
the plan's revision of the oscillator (cases O1 to O5). Each finding was checked
against the files before it was kept.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 25 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - The lock rows were met from a ten-cycle check that did not start in lock
       (the ring started from rest and the phase wandered by 6 ns), and nothing
       judged its count or sign.
     - blocks rows
     - Two-run method as the specification gives it. The checks start in lock
       (ring and regulator warmed up at the preset with the pump idle, the
       reference then aligned), one started 300 ps late and one 300 ps early;
       each fails unless every count is N and the filter's net charge has the
       correcting sign. A sign test that judges nothing raises.
     - ``loop`` bench at tt, ss and ff; ``make lock-whole`` at each corner,
       recorded in the README; unit tests of ``measurement/lock.py``.
   * - L2
     - Power was read from an unlocked window, with the clock root on the IP's
       supply.
     - erodes margin
     - Power over 20 reference cycles of the check run, after nine cycles in
       lock from the pump code's write and before the late and early checks,
       which must all lie within 100 ps; clock root and reference driver on
       bench supplies outside the IP's four domains. A window right after the
       early check's step failed at ff (102 ps), and one at the run's start with
       the code written at t = 0 failed at ss (148 ps; ``doc/failures/loop.md``).
     - ``loop`` bench prints power by domain; window offsets within 18.9, 18.9
       and 8.3 ps at tt, ss and ff in the CI runs of commit 8d551b9;
       ``tests/test_loop_window.py`` and ``tests/test_loop_schedule.py``.
   * - L3
     - The spur came from ten unsettled cycles; a drifting carrier with no
       modulation read 20.7 dB.
     - erodes margin
     - Spur from the same 20 locked cycles; the spur function refuses a
       drifting carrier.
     - ``loop`` bench; unit tests of the spur with and without 50 MHz
       modulation and on a drifting carrier.
   * - L4
     - A 4.84 mW excess at ss was blamed on ``m=`` in the bias block.
     - erodes margin
     - Traced with one supply a block: the detector's ramp resistor
       (``res_xhigh_po``) let the operating point settle with the ramp near
       +170 V. The resistor is now ``res_high_po``, and the lock decks start the
       ramp empty. The note and the pending row on ``m=`` are corrected.
     - ``benches/loop/trace.py`` at ss; detector block bench at tt, ss, ff.
   * - L5
     - The ring bench biased the regulator from an ideal 10 uA source.
     - erodes margin
     - The bias block feeds the regulator in the ring bench.
     - ``ring`` bench.
   * - L6
     - Range set by vctrl, not bands: Kvco 2.98 GHz/V at N = 18, filter
       resistor and regulator noise above their budget lines.
     - erodes margin
     - The oscillator revision: vreg = V0 + G x vctrl with G = 1.1 and a
       thermometer bank of seven geometric groups, so the bands set the range.
       Kvco at N = 18 is 1.70 GHz/V at tt, 1.49 at ss and 1.91 at ff.
     - ``ring`` bench prints Kvco at every N and corner (commit 6b4e1e2,
       extracted ring). ``model`` bench jitter by source at tt: regulator 7.40
       ps, V0 5.87 ps, filter resistor 4.54 ps, 10.65 ps in all; the budget
       lines stay pending (``jitter-budget-lines``).
   * - L7
     - Ring wire loads are far below a drawn ring's; the top band at ss falls
       short once extracted.
     - blocks rows after extraction
     - One stage drawn and extracted first (6.5 fF more a ring node), then the
       whole ring drawn (``layout/ring.tcl``) and every bench run on its
       extraction.
     - ``ring_drawn`` row in ``signoff/ring.toml``: band 7 at the window top
       1578, 1307 and 1910 MHz at tt, ss and ff, extracted (commit 75f505a);
       ``ring`` bench range and overlap on the extracted ring at every
       corner.
   * - L8
     - The pump's follower was out of headroom slow and cold, could move only
       2 to 4 uA, and the clamp its note described was not in the netlist.
     - erodes margin
     - A class AB follower with complementary inputs was built and carried the
       full pump current, but with it the loop did not lock at tt, so the
       single-pair follower stays; the note on the clamp is corrected. Open.
     - ``cp`` block bench, one side on at code 63 over the window, in
       ``make crossings`` slow and cold (ss, -40 C, 1.71 V) and fast and hot
       (ff, 125 C, 1.71 V) on the single-pair follower (commit 986dcf6: dummy
       parts from vctrl by about 1.1 V, mismatch 0.12% and 4.25%); settling run
       at tt with each follower; pending rows ``pump-follower`` and
       ``pump-mismatch-hot``.
   * - L9
     - Regulator phase margin 42.7 deg at 0.2 mA at ss (27% overshoot).
     - erodes margin
     - A repair (wider drive, larger zero device, smaller pass device, larger
       divider) gave 58.7 deg and 6.9% at worst, but slowed a 0.3 V step from
       14 to 143 ns, which stopped the ring bench at ss and the loop's check at
       tt, so it was taken out. Open.
     - ``reg`` block bench prints margin and overshoot at 0.2, 0.7, 1.4 and
       2.7 mA (loop broken by Tian's method); on the first cut in ``make
       crossings`` (commit a456ab8) 45.3 deg and 24% at tt, 35.6 deg at worst;
       the offset regulator of the oscillator revision reaches 48.1, 48.2 and
       45.8 deg at tt, ss and ff (commit c186166), every larger plate costing
       rejection at 1 MHz; pending row ``reg-margin``.
   * - L10
     - Switched-off bank nodes float and conduct below -Vth.
     - erodes margin
     - Each off bank node is held at vreg by a 0.42/2 um lvt PMOS, so it never
       falls below vss and the switch cannot conduct.
     - Ring sizing decks: off nodes swing 0.70 to 2.27 V at ss; the holder's
       drain junction is forward-biased by up to 0.76 V at the peak, its current
       not measured (pending ``bank-holder-junction``). ``ring`` bench over the
       corners' temperatures.
   * - L11
     - The beta multiplier was said to run 35% high at ss, 125 C.
     - erodes margin
     - None: the bias block bench gives 10.52 uA at ss, 125 C from this
       netlist (12.54 uA at tt, 125 C; 15.6 uA at ff, 125 C). The current is
       PTAT by design.
     - ``bias`` block bench at both temperature ends; ``reg`` block bench
       prints its quiescent current at 125 C.
   * - L12
     - Edge functions accepted unsorted edges; the monitor's slowest decision
       read 0 ps with no decision; bench logic had no tests.
     - erodes margin
     - Edge functions raise on unsorted, non-finite or empty input; the
       bench logic is in the measurement package with known-answer tests.
     - Unit tests.
   * - L13
     - A unit test asserted the specification's lock limits on the
       behavioural loop.
     - erodes margin
     - A known-answer test of the second-order phase-step response.
     - Unit tests.
   * - L14
     - Documents contradicted the code, and no figure named its run.
     - erodes margin
     - README figures name command, corner and commit.
     - Reading of the README against the runs it names.

Review of the oscillator revision
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 25 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - O1
     - The ring's speed at a fixed vreg spreads 2:1 over the corners, which a
       binary bank with a 30% top step cannot span.
     - blocks rows
     - The 3-bit code is decoded in the ring to a thermometer of seven geometric
       MIM groups (232 down to 77 fF a node), steps 1.22 to 1.27.
     - ``ring`` bench at tt, ss and ff on the extracted ring: overlap 76.6, 70.1
       and 79.5%, 150 to 1580, 129 to 1272 and 199 to 1999 MHz (commit 6b4e1e2);
       the crossings in ``doc/crossings.md``.
   * - O2
     - A band drifts 28% from -40 to 125 C at a fixed vreg.
     - blocks rows
     - V0 rises +0.71 mV/K (a filtered offset current out of the regulator's
       divider), G = 1.1.
     - Ring sizing decks: a band drifts up to 11.6% at vmid (pending
       ``band-drift``); ``model`` bench hop and bandwidth rows with tables from
       the opposite temperature extreme (``hop_max_drift_us``,
       ``bw_drift_*``).
   * - O3
     - Extraction down to 0.45 of the bare ring cannot be recovered.
     - blocks rows after extraction
     - One stage with one bank unit drawn and extracted first; the bank sized
       with its loads, then the whole ring drawn.
     - ``ring_drawn`` row: the drawn ring runs at 0.69 to 0.70 of the bare
       schematic and band 7 reaches 1307 MHz at ss (commit 75f505a).
   * - O4
     - With 30% steps a hop starts far off frequency and misses 2 us.
     - erodes margin, likely blocks
     - Calibration stores a DAC level for each N, and at a hop the preset leaf
       drives C1's plate to it before the loop closes (S2).
     - ``logic`` bench (level stored, preset applied, 90 hops) and ``model``
       bench ``hop_max_us``, met at tt, ss and ff (see S2).
   * - O5
     - Regulator noise at the first loop's gain gives 8 to 12 ps against a
       5 ps line; V0 had no line.
     - erodes margin
     - Regulator and V0 budgeted together at 8 ps.
     - ``model`` bench jitter by source at tt, with V0 as its own line: V0
       8.2 nV/rtHz at 1 MHz, regulator and V0 together 9.4 ps against 8 (pending
       ``jitter-budget-lines``), 10.65 ps in all (commit 6b4e1e2).
   * - O6
     - After a short reset the bypass timer stays charged, the filter short
       never fires, and V0 settles in 30.6 us at tt against a 10.24 us wait.
     - erodes margin
     - None.
     - Scratch start-up runs (commit 4c4286f, schematic), ``reg-start``.

Review of the first full sign-off
---------------------------------

The sign-off of commit 5aa4817 was run again from a fresh clone with an empty HOME
and gave the README's figures to the last digit, 24 of 26 rows met. Its reading found
the cause of the static phase error's spread, a run cache that broke the rule that
benches share no results, and a spur that no run could read at tt and ss. P4 comes
from the review of the pump and preset revision and is answered here with S1.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 25 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - Static phase error up to -281 and +358 ps at ss (3 sigma of 20 samples). At
       tt it follows the hold follower's offset between dummy and out with a
       correlation of 0.98, 12.9 ps a mV over 6.7 mV sigma, because nup and ndn
       carry every leg's cascode drain (56 to 122 fF each) and swap from dummy to
       out every cycle.
     - blocks rows
     - One shared cascode a side after the legs' summing node: nup and ndn carry
       8.5 to 9.8 fF each with their switches. The down reference mirrors 16
       units and the follower runs on 16 uA, so less up to down imbalance is left
       for it to sink.
     - ``pfdcp`` bench, 20 samples at tt, ss and ff: -54.7 to +32.4, -59.4 to
       +51.5 and -35.6 to +22.3 ps (CI run of commit c84a6f5, schematic);
       ``make pfdcp-spread`` before and after at each corner
       (``doc/failures/pump.md``).
   * - P4
     - The budget counted only 3 sigma lines while the row judges the mean plus
       3 sigma, and the ss mechanism had not been shown.
     - blocks rows
     - The regression was run at ss before sizing (0.972, 18.2 ps a mV); with
       dummy held at vctrl the sigma fell 3.6 times there. On the revised pump
       the offset is 2.37 mV sigma at ss and no longer sets the spread
       (correlation 0.01); the steering gates and the detector set what is left.
     - ``make pfdcp-spread CORNER=ss``, which prints the mean, sigma, slope,
       residual and node capacitance; the offset above 2.2 mV is listed
       (``pump-offset``).
   * - S2
     - Hop settling 3.86 us at ss with tables from the opposite temperature and
       2.72 us with its own. The hold follower drove vctrl, C1 followed only
       through R, and three taps left up to 37 mV to the lock point.
     - blocks rows
     - The preset leaf drives C1's plate (nr) to a 5-bit DAC level stored with
       each N, then the loop closes in an acquisition mode (pump current x4, half
       of R shorted) for 48 pump pulses. Each entry's level is refreshed while its
       N runs, and every other entry's level moves with it (P1, P2).
     - ``model`` bench ``hop_max_us`` over all 90 hops with both tables: 0.92,
       1.38 and 0.82 us at tt, ss and ff (commit 22263a3, extracted ring, the
       other blocks schematic); ``logic`` bench, all 90 hops at ss with its own
       tables and with tables calibrated at -40 C, longest 1.62 us (commit
       79adaa1); ``make hop-whole`` (one hop on transistors, recorded in
       ``doc/failures/model.md``).
   * - S4
     - With tables calibrated at the opposite temperature extreme the bandwidth
       is 1.14 to 1.33 MHz at ss and 3.53 to 3.81 MHz at ff, and no row judged it.
     - blocks a row once judged
     - Project rows ``bandwidth_opposite_min`` and ``bandwidth_opposite_max``
       judge it. The pump code does not follow Kvco's temperature change yet.
       The model prints the coefficient of Icp x R that would (2400 to 3000
       ppm/K) and the bandwidth it would give.
     - ``model`` bench at tt, ss and ff: 0.963 MHz at ss and 5.10 MHz at ff,
       listed in ``signoff/pending`` (commit 22263a3).
   * - S3
     - ``measurement/spice.py`` cached ngspice runs in ``build/cache`` and restored
       them across benches and fault copies.
     - breaks a rule
     - The cache is gone. ``spice.run`` refuses a folder outside the bench's own
       ``$SIGNOFF_DIR``, and faults are aimed at short benches of their own
       (``pfd``, ``pump_legs``).
     - ``tests/test_run_isolation.py`` (no bench, nor a file it loads, names
       another bench's folder or a cache); ``tests/test_spice.py``; two CI runs
       of commit 8d551b9 from fresh clones, 175.3 and 179.8 CPU minutes.
   * - S7
     - The spur printed no figure at tt and ss: the check run's carrier drifted
       186 and 599 ppm over the power window.
     - erodes margin
     - The spur is read over the longest window of ten or more in-lock cycles
       that drifts 100 ppm or less, and the check run keeps four in-lock cycles
       after the power window for it. The power window now comes ahead of the
       late check.
     - ``loop`` bench at tt, ss and ff: 61.77, 68.83 and 59.05 dB over all 24
       cycles (CI run of commit 26a45ad, with the window comparators on C1's
       plate; 36.49, 40.22 and 34.00 dB in the CI runs of commit 8d551b9); ``tests/test_measure.py``
       (known spur, drifting carrier with a steady tail, window choice in both
       orders, garbled edges); ``tests/test_loop_window.py`` (power by domain,
       the spur's lock guard on the cycles past the power window).

Review of the pump and preset revision
--------------------------------------

The plan's revision for S1 and S2 was read against the specification, the netlists,
the RTL and the model's parameters, with one operating point at ss. P4 is answered
above with S1.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 25 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - A drift follower comparing vctrl with the bare DAC tap walks the level by
       the difference of the comparator's and driver's offsets and limit-cycles by
       a step; a 64-cycle count is 0.75 of a step at ss; a DAC ratioed to vdd
       moves about 21 mVpp with the ripple row's 50 mVpp.
     - blocks a row
     - The comparator's trip code is found once after calibration on the level
       the driver set, so both offsets cancel. The refresh alternates tests half
       a step either side (a dead band of a step) and moves after two agreeing
       decisions. The level search counts 256 cycles and keeps the nearer of the
       last two codes. The DAC hangs from the bias current into a
       weak-inversion foot, not from vdd (vset moves 13.8 mV between 1.71 and
       1.89 V at tt).
     - ``logic`` bench, cases ``offsets_++`` to ``offsets_--`` with the
       comparator at 3 sigma (10.5 mV) and the driver at 9 mV of each sign
       (commit 79adaa1); ``vwin`` bench, 20 mismatch samples: 3.39, 3.51 and
       3.43 mV sigma at tt, ss and ff (commit 10eb5cb); ``preset`` bench.
   * - P2
     - One shared drift cannot serve every entry: at ss the lock points of
       N = 18, 9 and 10 move by -55, -96 and -114 mV from -40 to 125 C.
     - blocks a row
     - Each entry is refreshed while its own N runs; when it moves, every other
       entry moves the same step and is marked stale, which halves the worst
       stale error; the acquisition mode settles what is left. The model's
       table follows the logic's calibration rules exactly.
     - ``model`` bench hop rows with tables from the opposite extreme (above);
       ``logic`` bench cases ``stale_tt``, ``hops_ss_opposite`` and
       ``bus_write_shift_tt`` (commit 79adaa1); ``tests/test_calibration.py``.
   * - P3
     - An lvt transmission gate onto the filter, off with its driver side at a
       rail, leaks 220 nA at ss and 125 C.
     - blocks a row
     - The driver reaches nr through a T-switch whose middle node is held at
       vset while drive is low.
     - ``preset`` bench ``preset_leak`` at 125 C over the window: 0.30 nA at tt,
       ss and ff (commit 68eb90f); the loop bench's decks carry the preset leaf
       with drive low.
   * - P5
     - 100 uA moves 57 pF by 0.15 V in 85.5 ns of slew alone and the switch adds
       50 to 120 ns, so an 80 ns window cannot hold; the model's hops used 4
       cycles while the logic held 8.
     - erodes margin
     - One window for plan, model and logic: 8 reference cycles after the
       acknowledge. The driver's current limit is 255 to 652 uA (listed as
       ``preset-peak`` against the plan's 100 uA).
     - ``preset`` bench ``preset_settle``: 88.0, 87.4 and 84.9 ns at tt, ss and
       ff against 160 (commit 68eb90f); the model prints the longest hop's
       split (handshake, band switch, preset, tail: 0.039, 0.019, 0.202 and
       1.120 us at ss, commit 22263a3).

Review of the hop preset as built
---------------------------------

The landed hop preset (commit c268eca) was read against its netlists, RTL and model
bench, with one scratch mismatch run of the preset alone at tt, ss and ff (32 levels by
operating points, 20 seeds a corner). Figures below are schematic unless marked; the
ring is extracted wherever a bench lists it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 25 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - H1
     - The model bench built the tables of both temperature extremes on the
       corner's own DAC, while the hardware calibrates on the DAC at the
       calibration temperature, whose step rises about 0.26%/K. The listed
       opposite-table bandwidths (0.963 MHz at ss, 5.10 MHz at ff) were
       computed on preset voltages and codes that the hardware does not make.
     - a row judged on a wrong case
     - The model bench measures the preset at the opposite temperature too,
       builds that table on that DAC, and presets on the corner's own DAC at
       hop time; the model's retune swaps the DAC with the ring.
     - ``model`` bench ``bandwidth_opposite_min`` and ``_max``: 1.970 to
       2.162 MHz at tt, 2.139 to 2.539 MHz at ss, 2.029 to 2.271 MHz at ff
       (commit 00c1478, with the pump and DAC below);
       ``tests/test_model_dacs.py``, two DACs of unequal steps in both orders,
       three of which fail with the old behaviour put back.
   * - H2
     - The DAC's 0.42 x 1 um units (31 nA, moderate inversion) reached
       1.35, 1.03 and 1.71 LSB of step error, 1, 0 and 2 parts of 20 were not
       monotonic, and the gain span from level 10 to 22 spread 4.7, 3.6 and
       6.0% (1 sigma), against 5.7% of margin on bandwidth_min at ss.
     - blocks a row under mismatch
     - Each unit is a copy of the reference diode's own 0.42 x 20 um device
       (strong inversion, 1.4 to 2.1% a unit) with no mirror of its own, into
       one res_high_po resistor. The model judges the bandwidth with the span
       at 3 sigma of the sampled row's limit (4.5%) of each sign.
     - ``preset_dac`` bench, 20 samples: worst step 0.141, 0.115 and 0.173 LSB
       at tt, ss and ff, every sample monotonic, span per ib 0.575, 0.477 and
       0.698% sigma over mean (commit a59adf1); the span in mV spreads 5.1 to
       6.5% with the bias current's own spread (stretch row); ``model`` bench
       ``bandwidth_span_high_min`` and ``bandwidth_span_low_max``: 1.948 and
       2.356 MHz at tt, 1.930 and 2.322 at ss, 2.064 and 2.443 at ff (commit
       00c1478).
   * - H3
     - ``m=`` without ``mult=`` on the preset's kit devices gave a 32-unit group
       one unit's sigma in a mismatch run.
     - a sample run would be wrong
     - ``mult=`` beside every ``m=`` (commit a25dc0d).
     - the sampled ``preset_dac`` bench above.
   * - H4
     - The refresh's test code alternated every reference cycle, so vset swung
       only 0.2 to 0.4 of its half step before the comparator decided, and the
       trip search read the comparator 40 ns after a code change. The vwin
       bench drove vset from an ideal source.
     - erodes margin, may block a row
     - Each test code is held six cycles, the first two one step further out so
       that vset reaches it from outside the dead band, and only the last
       decision is judged; the trip search reads 240 ns after a change. The
       idle driver, which oscillated with drive low (-33 to -40 deg), is
       compensated, and mid is held from its output. The vwin bench takes vset
       from the preset leaf.
     - ``logic`` bench case ``steady_tt``, 10,000 locked cycles with no level
       move (commit 3967ce9); ``preset`` bench ``vset_idle_wobble_mv``: 0.143,
       0.185 and 0.136 mV at tt, ss and ff against 6.83, 6.55 and 7.30 before
       (commit a59adf1); ``vwin`` bench on the preset's vset: the above
       comparator's kick pulls vset about 88 mV (commit 967f6af), listed under
       ``above_offset_sigma`` and ``above_offset_mean`` until its fix lands.
   * - H5
     - The calibrated bandwidth went as Icp x R / Vstep with Icp = vmid / R_rep
       (a fraction of vdd) and Vstep from the bias current through
       res_xhigh_po, so at ss the codes came out 20% low.
     - erodes margin
     - The pump's unit is ib_cp through res_high_po, with a pnp's share in the
       replica's reference that brings unit x R to Kvco's coefficient; the
       DAC's step is ib_buf through res_high_po. ib_cp and ib_buf leave the
       bias block from five-by-five stacks on a diode of their own.
     - ``pump_legs`` bench: unit 0.500 uA at tt, unit x R +2614 ppm/K (commit
       a52abcb), +2537 ppm/K with the stacked outputs (commit 8e4ca31);
       ``bias_match`` block bench: ib_cp over ib_buf 0.37% sigma against 2.58%
       (commit 2f656ec); ``model`` bench ``bandwidth_min`` and ``_max``: 2.058 to
       2.220 MHz at tt, 1.979 to 2.205 at ss, 2.129 to 2.271 at ff against
       1.586 to 1.754 at ss before (commit 00c1478). The DAC's step still rises
       2820 to 3070 ppm/K, the bias current's own, and is listed as
       ``dac-step-tempco``.
   * - H6
     - CI took 223.5 CPU minutes against 200, the logic fault reran the whole
       logic bench, and the whole-deck hop stopped on a time step 0.76 us
       after the request.
     - breaks a budget
     - The logic fault is aimed at the ``logic_hops`` bench (the tt cold start
       and 90 hops, about a minute). The loop deck's CPU was traced by block;
       it follows the device count at the 20 ps step ceiling, and no cut that
       leaves its figures as they are was found. The hop bench drives every
       control pin through kit buffers and times the hold and acquisition with a
       kit counter of reference edges.
     - ``logic_hops`` bench: 0 failures, 89 under the fault (commit d3865ce);
       doc/failures/ci.md, "The loop bench's CPU by block"; ``make
       hop-whole`` at ss ran to its end in 47.6 CPU minutes: 1.280 us against
       the model's 0.520 us, the acquisition's end kicking the output 0.224%
       fast (commit 81b37ca, listed as ``hop-acq-release``); CI's CPU in
       ``ci-cpu``.
