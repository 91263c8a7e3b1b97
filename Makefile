# smitick: benches, tests and sign-off

CONFIG := signoff/smitick.toml
CORNER ?= tt
PYTHON ?= python3

.PHONY: lock lock-whole hop-whole ring ripple monitor monitor-seeds model logic flow pfdcp pfdcp-spread pfd pump-legs params crossings test ci signoff behavioural plots blocks clean layout

# the lock bench at one corner: settling run, then the whole transistor deck started in lock
lock:
	signoff sim $(CONFIG) loop --corner $(CORNER)

# the whole transistor lock from the preset with a 2 ns error, about an hour a corner; recorded
lock-whole:
	signoff sim benches/blocks/blocks.toml loop_whole --corner $(CORNER)

# one hop, N = 18 to 13 from the calibrated entries, on the whole transistor deck,
# beside the model's hop on the same case; about an hour at ss; recorded
hop-whole:
	signoff sim benches/blocks/blocks.toml hop_whole --corner ss

ring:
	signoff sim $(CONFIG) ring --corner $(CORNER)

# 50 mVpp, 1 MHz on vdd at 900 MHz, vctrl held
ripple:
	signoff sim $(CONFIG) ripple --corner $(CORNER)

monitor:
	signoff sim $(CONFIG) monitor --corner $(CORNER)

# the monitor bench at tt over seeds 1 to 20, four ngspice runs at a time (about 8 CPU hours); rewrites doc/monitor_seeds.md
monitor-seeds:
	$(PYTHON) benches/monitor_seeds.py

# the loop model: bandwidth, margin, hops and, at tt, the jitter estimate
model:
	signoff sim $(CONFIG) model --corner $(CORNER)

# the logic's cocotb bench around the model, and its reset test (no corners)
logic:
	signoff sim $(CONFIG) logic --corner tt

# the logic through the stock OpenROAD flow on sky130hd, both corners in one run
flow:
	signoff sim $(CONFIG) flow --corner tt

# the detector's reset width, and each pump leg against its binary weight
pfd:
	signoff sim $(CONFIG) pfd --corner $(CORNER)

pump-legs:
	signoff sim $(CONFIG) pump_legs --corner $(CORNER)

# static phase error, 20 mismatch samples
pfdcp:
	signoff sim $(CONFIG) pfdcp --corner $(CORNER) --samples 20

# the pfdcp bench's 20 samples at one corner, then the spread of the static phase
# error against the follower offset, read from that run's sample folders. The
# report follows a missed row too; the target then exits with signoff's status.
pfdcp-spread:
	PFDCP_PROBES=1 signoff sim $(CONFIG) pfdcp --corner $(CORNER) --samples 20 -j 2; status=$$?; \
	$(PYTHON) measurement/spread.py --corner $(CORNER) --samples 20 || exit 1; exit $$status

# model parameters for the logic bench: model/params/{tt,ss,ff}.json are generated here.
# A row missed at a corner (hop_settling at ss) still leaves its parameters; a bench
# that stops writes none, and the copy fails.
params:
	for corner in tt ss ff; do \
	  rm -f build/signoff/smitick.sim.model/spec/model/$$corner/params.json; \
	  signoff sim $(CONFIG) model --corner $$corner; \
	  cp build/signoff/smitick.sim.model/spec/model/$$corner/params.json model/params/$$corner.json || exit 1; \
	done

# each block bench at slow-cold, fast-hot at 1.71 V and passives against transistors, outside CI; rewrites doc/crossings.md
crossings:
	$(PYTHON) benches/crossings.py

# the project's unit tests
test:
	$(PYTHON) -m pytest -q tests

behavioural:
	mkdir -p build/behavioural && cd build/behavioural && ngspice -b ../../benches/behavioural/loop.sp

signoff:
	signoff run $(CONFIG)

# fresh-machine run: installs, tests, signs off
ci:
	.ci/run

# block benches, at one corner: make blocks BLOCK=cp
blocks:
	signoff sim benches/blocks/blocks.toml $(BLOCK) --corner $(CORNER)

plots:
	$(PYTHON) doc/plots.py

# the ring's layout from the PDK's device generators: build/layout/ring.gds and .mag
layout:
	magic -dnull -noconsole -rcfile $$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ring.tcl

clean:
	rm -rf build spec
