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
       30 minutes a corner, so the bench uses the two runs (settling run and
       ten cycles on transistors started in lock); the whole lock is
       ``make lock-whole``, recorded in the README. CI's wall time is in the
       README.
   * - R9
     - Counting statistics alone give 7.2% (1 sd) at 5 ps on 16 edges, about
       half the 15% linearity row.
     - erodes margin
     - Seed fixed at 1; the ideal comparator's count is printed beside the
       circuit's on the same edges.
     - ``monitor`` bench. The 20-seed spread: not built yet.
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
     - Regulator block bench prints the clamp (1.435 V at tt, up to 1.52 V
       slow and cold, run outside CI); divider block bench counts at 2 GHz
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
     - Not built yet (logic).
   * - C2
     - A table filled at -40 C leaves about 3% for drift; after heating to
       125 C a hop to N = 18 lands on a band that no longer reaches, and needs
       a recalibration far longer than 2 us.
     - blocks rows
     - Each band spans one step plus the full temperature and supply drift;
       hop and bandwidth rows run with tables calibrated at the opposite
       temperature extreme.
     - Not built yet (model and logic).
   * - C3
     - After a hop that starts 20% off frequency, ``wide`` is high for more
       than four cycles, so lock is lost and ``locked`` returns only after a
       2048-cycle count, about 41 us.
     - erodes margin
     - A hop-done status, set 100 reference cycles after the switch when the
       latest cycles were not wide; the 2048-cycle count stays for initial
       lock and slow loss.
     - Not built yet (logic).
