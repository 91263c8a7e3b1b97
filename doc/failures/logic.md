# Logic failures

## hop_done read from the hop before

In the first run of the hop case against a stand-in oscillator (`python3 benches/logic.py`,
before the loop model was merged), all 90 hops failed: at the moment hop_done read high,
p, s and band still held the previous N. The lock detector stayed enabled for the few
cycles between the write of N and the sequencer leaving its run state, so the status
bit still showed the last hop's hop_done when software polled it.

Fix: the sequencer drops the lock detector's enable on the cycle N is written and while
the hop is pending, which clears hop_done at once. The next run passed all 90 hops.

## Tap choice at the quantisation limit

In the first cold start against the same stand-in, N = 17 stored the middle tap for a
lock point at 0.706 V, 6 mV past the midpoint between the taps. With a 64-cycle count
window one fb count was 7 mV of vctrl there, so the tap test sat on the edge of a
single count. The window went to 128 cycles, and the case passed.

With the merged model the hold follower settles with a time constant near 60 reference
cycles, so each tap change now waits 160 cycles before a count, and one calibration at
128 cycles a window took too long for the bench's budget. The window is back at 64
cycles. The tap check accepts either tap within 10 mV of a midpoint, and all ten N
passed it at tt with the model (`signoff sim signoff/smitick.toml logic --corner tt`,
131.7 CPU seconds, where the ss and ff cases failed because their model parameters do
not exist yet). A lock point closer to a midpoint than one count can still take the
farther tap.

## Calibration read Kvco low on the single-pair pump follower
With the pump back on its single-pair follower (slew 3.4 to 3.8 uA, about 30 to 40 uS
into the 51.5 pF filter), the 160-cycle wait after a tap change left the tap 18% short
of its step, so the counts read Kvco low and the cold start at tt stored codes two
above the model's (`signoff sim signoff/smitick.toml logic --corner tt`, 26 failed
checks). The bench's own expectation also used fixed taps of 0.675, 0.75 and 0.825 V,
where the taps are fractions of vdd (0.641 to 0.784 V at ss).
Fix: the wait after a tap change is 500 reference cycles (a 9-bit timer), and the
bench takes each corner's taps from the model's parameters, with the code computed
over the nominal 0.15 V span as the logic does (the pump's unit scales with vdd as
the taps do, so Icp x Kvco / N holds). The same run then gave 0 failures at tt, ss
and ff parameters, 181.5 CPU seconds.

## Hops with opposite-temperature tables over 2 us with 25 acquisition pulses

With the acquisition mode at 25 pump pulses, every one of the 90 hops at ss with tables
calibrated at -40 C and run at 125 C failed its 2 us check: the longest took 2.460 us
(10 to 13), against 0.84 us with the corner's own tables (`LOGIC_CASES=slow python3
benches/logic.py` at commit ff26dbe, on the model's stand-in preset, boost and
acquisition parameters). The model's own hop (model/hop.py at the same commit, 25
pulses) gave 2.30 us for 9 to 10 and 2.34 us for 18 to 11. Swapping one field of the
table at a time in the model's hop showed the cause. With the opposite table's bands and
levels and the corner's own codes, 9 to 10 and 18 to 11 still took 2.02 us, while the
corner's own levels with the opposite codes took 0.76 and 0.68 us. The stored level, up
to 100 mV off the lock point at 125 C, was more than 25 pulses of acquisition could
take up.

Fix: the acquisition mode was lengthened to 48 pulses (0.96 us), as the model sized it.
The longest ss hop with opposite tables is then 1.360 us (15 to 16), and 0.840 us with
the corner's own (`signoff sim signoff/smitick.toml logic` at commit cbfd846, stand-in
parameters).

## Pump code against the DAC's measured step

Calibration takes Kvco from the fb counts at levels 10 and 22 over their nominal span of
0.15 V (12 steps of 12.5 mV), since the logic cannot know the DAC's real step. With the
preset's measured parameters (merged at commit f52d472) the step is 12.89 mV at tt,
15.30 mV at ss and 11.27 mV at ff, so the codes that calibration computes differ from
the model's own table codes, which use the true Kvco. At ss they are 15 to 19 against
19 to 23 (about 18% low), at ff 16 to 20 against 15 to 18 (about 11% high), and at tt
within one (the logic's formula evaluated in python on the merged parameters against
`p["table"]`). Icp x Kvco / N holds only if the pump's unit current tracks the DAC
step, as it tracked the old taps through vdd. The logic bench expects the logic's own
formula, so it does not flag this. Not fixed: the question of a shared reference for
the pump's unit and the DAC step is with the analog, preset and model parts.

## Hops to N = 9 at ss with tables from -40 C, on the measured preset

With the preset's measured parameters (merged at commit f52d472) ten of the 90 hops at
ss with tables calibrated at -40 C and run at 125 C missed 2 us: every hop into N = 9,
2.44 to 2.60 us, and 9 to 10 at 2.02 us (`signoff sim signoff/smitick.toml logic` at
commit eccf260). The other 80, and all 90 with the corner's own tables (longest
1.100 us), met it. Calibration at -40 C stored band 5, code 8 and level 13 for N = 9,
where the model's table holds band 4, code 13 and level 19. Level 16 sits at 0.743 V
with the measured DAC at ss, against the model's vmid of 0.75 V, and N = 9 at -40 C lies
close to the midpoint between bands 4 and 5 there, so the nearer-band rule kept band 5.
At 125 C that band's lock point falls about 100 mV below the stored level.

Two runs split the cause. In the model's hop (17 to 9 on the ss parameters, the other
entries from its own opposite table) the model's entry settles in 1.219 us and the
logic's in 2.500 us; the logic's band and level with the model's code take 1.899 us, and
the model's band and level with the logic's code 1.621 us. In a scratch copy of the
logic with the code scaled to the measured step (CODE_SCALE 392 in place of 320,
`LOGIC_CASES=slow python3 benches/logic.py`) the hops into N = 9 still took 2.16 to
2.32 us. So the band kept at -40 C, next to a band boundary, is the larger part, and the
code's dependence on the DAC step (above) the rest. The band rule and the DAC's centre
are fixed by the plan, and the hops were met by the shared level shift below.

## Hops into N = 9 at ss with -40 C tables: the shared level shift

The refresh now carries every other entry's level along with the running entry's steps,
saturating at 0 and 31, so the offset between a stored level and its lock point that a
temperature drift leaves behind is taken up by the entry that is running. In the logic
bench the case with tables from -40 C waits for lock at N = 9 after the change to 125 C
and for the refresh to rest before the hops. N = 9 moved from level 13 to 4, and the
other entries moved nine steps down with it (levels 13, 16, 18, 13, 15, 17, 19, 13, 15,
16 calibrated, then 4, 7, 9, 4, 6, 8, 10, 4, 6, 7). All 90 hops then settled within
2 us, the longest 1.540 us (9 to 17), against 2.02 to 2.60 us for the ten hops that
missed before (`LOGIC_CASES=slow python3 benches/logic.py` at commit 521b406, measured
preset parameters of commit f52d472).

The table's write port needs a rule for a software write in the cycle of a refresh
step. The bus write keeps its entry whole, and that entry misses the step. In a scratch
copy where the step was written over the bus's word, as the refresh once was, the
bench's bus write case read entry 0 at 0x1e7b after writing 0x1c7b and entry 5 at
0xa085 after writing 0x9e85, so a written word came back with a refreshed level. With
the rule in place the case passes (commit 521b406).

The whole bench then met every check: 19 cases, 0 failures, no unknown output in the
reset test, 404.1 CPU seconds (`signoff sim signoff/smitick.toml logic` at commit
521b406, RTL against the loop model on the parameters of commit f52d472). The longest
hop is 1.060 us at tt, 1.120 us at ss with the corner's own tables and 1.540 us with
tables from -40 C. The RTL still has 644 flops (yosys with the slang frontend, generic
synthesis, before and after), so the flow was not run again.

On the model parameters measured with the logic's own tables (model bench at commit
c29b6e4, merged at commit 79adaa1) the bench met every check again: 0 failures, no
unknown output, 315.8 CPU seconds (`signoff sim signoff/smitick.toml logic` at commit
79adaa1). With tables from -40 C, N = 9 refreshed from level 14 to 6 at 125 C and the
other entries followed (14, 17, 19, 15, 16, 18, 13, 15, 16, 17 calibrated, then 6, 9,
11, 7, 8, 10, 5, 7, 8, 9). The longest hop is 1.140 us at tt (13 to 17), 1.100 us at ss
with the corner's own tables (11 to 17) and 1.620 us with tables from -40 C (9 to 18).

## The refresh judged a tap that had not settled

While locked, the refresh alternated its test code every reference cycle, so vset
jumped a step every 20 ns and the comparator decided on a tap that had covered only a
fraction of the jump. The model now carries the tap's settling (a time constant of
50.1 ns at tt, measured by the model bench at commit 6c45baf), and the logic bench has
a case at constant temperature, steady_tt: cold start at tt, 500 cycles, then 10,000
locked reference cycles that must pass without a level move, with each test code held
4 to 6 cycles. On the old refresh (rtl/smitick_seq.sv and rtl/smitick_bandcal.sv of
commit 39931f2 in a scratch copy, `LOGIC_CASES=steady python3 benches/logic.py`, model
parameters of commit cd7c7fe) the case at N = 11, whose lock point lies 0.70 half-steps
from its dead band's centre, moved the level 1250 times in the 10,000 cycles, with
every code held one cycle.

The first fix held each test code six cycles and judged only the decision sampled in
the last cycle of each hold, read three edges into the next hold against the type of
the hold before. The trip search now waits 15 cycles after a code change, so the
decision it reads was sampled 240 ns after the change (it was 40 ns). On this refresh
the whole logic bench met steady_tt at N = 11 but missed 47 checks (`signoff sim
signoff/smitick.toml logic --corner tt`, commit cd7c7fe, 350.6 CPU seconds): offsets_++
left its level hunting between 20 and 21 after the drift, and in hops_ss 46 hops found
the target's level one step below the table read before the hops (see below). A
scratch run of steady_tt at N = 16, whose lock point lies 0.91 half-steps from its
centre, moved the level 303 times. The cause is the approach from inside: after 120
ns the tap still lacks about 9% of its jump, and because the up test is reached from
the down test and the other way round, each test decides as if its code were nearer
the centre. The dead band
shrinks to about 0.82 half-steps a side, a gap opens between neighbouring levels'
bands, and a lock point in the gap moves the level both ways.

Fix: the first two cycles of each six-cycle hold put the code a step further out
(2L + trip + 3 before the up test, 2L + trip - 3 before the down test), so the tap
reaches each test code from outside and its shortfall widens the dead band a little
instead. The same scratch run at N = 16 then held level 19 with no move over the
10,000 cycles, each test code held 4 cycles after its 2 cycles of overdrive (commit
69a0301), and offsets_++ met every check in the whole bench on the same commit.

hops_ss still missed 46 checks there, the same as before the fix. The hop case reads
its reference table one entry at a time over 30 cycles, and at ss the running entry
(N = 9, just recalibrated) took one refresh step during that read: entries
for N = 9 to 13 were read before the step and N = 14 to 18 after it, so every hop into
9 to 13 found its level one below the reference, and the table at the end differed
from it for exactly those five entries. The held refresh takes its first step after
lock later than the old one, which passed this case; when the old one stepped was not
checked. The case now takes its
reference once two reads 100 cycles apart agree, and the whole bench met every check:
20 cases, 0 failures, no unknown output in the reset test, 336.1 CPU seconds (`signoff
sim signoff/smitick.toml logic --corner tt`, commit 3967ce9, model parameters of commit
cd7c7fe). steady_tt ran at N = 16 (0.91 half-steps from its centre) and held level 19
for the 10,000 cycles. The longest hop is 1.120 us at tt, 1.080 us at ss with the
corner's own tables and 1.360 us with tables from -40 C.

The logic has 641 flops where it had 644: a 3-bit hold counter and a pending flag take
the place of the two 4-bit pipes, and the overdrive adds none (yosys with the slang
frontend, generic synthesis, before and after; 641 in the flow, `signoff sim
signoff/smitick.toml flow --corner tt` at commit 69a0301, setup slack 0.253 ns at
ss_100C_1v60 and 2.360 ns at ff_n40C_1v95, hold slack 0.404 and 0.113 ns, 1132.8 CPU
seconds). The longer trip wait changed no trip code in these runs (trip code 1 in
each). The model leaves out the tap's wobble of about 7.6 mV
after a level change (preset of commit 68eb90f, see the loop model's failure notes),
against which no hold length helps.
