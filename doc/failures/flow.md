# Flow failures

## fb count too slow at ss with the kit's adder map

The first run of the stock flow (`flow/run.sh build/flow`, the settings of commit
a696aba) missed setup at ss_100C_1v60 by 0.961 ns. Hold was met at 0.364 ns (ss) and
0.107 ns (ff), setup at ff had 2.428 ns, and the router ended with no violation. These
figures are the flow's own timing of its routed layout (OpenRCX parasitics), read with
`flow/corners.tcl` on that run's `6_final.odb`, because the hook stopped in that run
(this OpenROAD has `design_power` only as `sta::design_power`).

Every failing endpoint was in the fb domain, and the worst was the Gray copy of the
feedback count (`fbcount.gray[11]`). The platform's adder map builds the count's
incrementer as a chain of 14 half adders, about 0.3 ns each at ss, against the 4.5 ns
that fb is timed at. The synthesized netlist alone already gave -2.33 ns on that path
at ss with ideal clocks, and the repair after the tree only brought it to -0.94 ns.

Fix: `ADDER_MAP_FILE` is left empty in `flow/config.mk`, so ABC maps the incrementer
itself, with wider AND gates (eight levels on that path instead of 14 half adders). The
synthesized netlist then gave -0.56 ns on the same path at ss with ideal clocks, and the
flow's own repair closed it. In `signoff sim signoff/smitick.toml flow --corner tt`
at commit ba19004 (the flow's own timing of its routed layout, OpenRCX parasitics) every
flow row was met:

| figure | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|
| worst setup slack | 0.194 ns | 2.359 ns |
| worst hold slack | 0.357 ns | 0.104 ns |

The derate was 5% early and late, and the router ended with no violation. The same
settings at commit 893c66b gave the same figures to the last digit.
