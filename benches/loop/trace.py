#!/usr/bin/env python3
"""Supply power of every block of the analog level, one supply a block, reference held low."""

import importlib.util
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from measurement import lock, measure, spice  # noqa: E402

N = 18
P, S = 9, 0
STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# one supply a block, and one each for the tile's clock root and the reference driver
BLOCKS = ("bias", "pfd", "cp", "vwin", "preset", "reg", "buf", "presc", "pcount", "div8", "mlatch", "edet",
          "root", "refdrv")

TRACED = """.subckt smitick_traced s_bias s_pfd s_cp s_vwin s_preset s_reg s_buf s_presc s_pcount
+ s_div8 s_mlatch s_edet vss en ref_clk p0 p1 p2 p3 s band0 band1 band2
+ code0 code1 code2 code3 code4 code5 cal boost acq drive level0 level1 level2 level3
+ level4 half mon_en strobe clk_out fb wide hi lo above edge
xbias s_bias vss en ib_cp ib_reg ib_buf bias
xpfd s_pfd vss ref_clk fb up upb dn dnb wide pfd
xcp s_cp vss up upb dn dnb ib_cp code0 code1 code2 code3 code4 code5 cal boost vctrl cp
xlf vctrl nr vss acq s_cp lf
xvwin s_vwin vss en ref_clk nr vset hi lo above vwin
xpreset s_preset vss ib_buf drive level0 level1 level2 level3 level4 half nr vset preset
xreg s_reg vss en vctrl vreg ib_reg reg
xring vreg vss band0 band1 band2 rout ring
xbuf s_buf vss en rout clk_hs clk_out buf
xpresc s_presc vss clk_hs mc pclk presc23
xpcount s_pcount vss pclk p0 p1 p2 p3 s mc fb pcount
xdiv8 s_div8 vss mon_en clk_hs mon_clk div8
xmlatch s_mlatch vss mon_clk strobe mon_q mlatch
xedet s_edet vss strobe mon_q edge edet
Ccw_vctrl vctrl vss 3f
Ccw_up up vss 2f
Ccw_upb upb vss 2f
Ccw_dn dn vss 2f
Ccw_dnb dnb vss 2f
Ccw_fb fb vss 4f
Ccw_ref ref_clk vss 4f
Ccw_vreg vreg vss 4f
Ccw_rout rout vss 1f
Ccw_clk_hs clk_hs vss 6f
Ccw_pclk pclk vss 2f
Ccw_mc mc vss 2f
Ccw_mon_clk mon_clk vss 3f
Ccw_ib_cp ib_cp vss 3f
Ccw_ib_reg ib_reg vss 3f
Ccw_ib_buf ib_buf vss 3f
Ccw_nr nr vss 4f
Ccw_vset vset vss 2f
.ends smitick_traced
"""


def deck(vdd, controls, vpreset, shunt, tstop, seed_false):
    supplies = "\n".join(f"V{block} s_{block} 0 {vdd}" for block in BLOCKS)
    options = "method=trap klu" + (" rshunt=1e15" if shunt else "")
    return f"""smitick analog level with one supply a block, reference held low
{spice.signoff_includes()}.include {STANDARD_CELLS}
{TRACED}
{supplies}
Vref ref_source 0 {vdd}
xref_driver ref_source 0 0 s_refdrv s_refdrv ref_clk sky130_fd_sc_hd__inv_2
{controls}
xpll s_bias s_pfd s_cp s_vwin s_preset s_reg s_buf s_presc s_pcount s_div8 s_mlatch s_edet 0 en
+ ref_clk p0 p1 p2 p3 s band0 band1 band2 code0 code1 code2 code3 code4 code5 cal boost acq drive
+ level0 level1 level2 level3 level4 half mon_en strobe clk_out fb wide hi lo above edge smitick_traced
xroot clk_out 0 0 s_root s_root root_out sky130_fd_sc_hd__clkbuf_16
Croot_wire clk_out 0 50f
.ic v(xpll.vctrl)={vpreset} v(xpll.nr)={vpreset} v(xpll.rout)=0
{".ic v(xpll.xpfd.ramp)=165 v(xpll.xpfd.ramp_top)=-104" if seed_false else ""}
.options {options}
.tran 5p {tstop} 0 20p
.control
set filetype=binary
save v(clk_out) v(xpll.vreg) v(xpll.vctrl) v(xpll.xpfd.ramp) {" ".join(f"i(v{block})" for block in BLOCKS)}
run
write trace.raw
.endc
.end
"""


def main():
    """Arguments: band, preset vctrl, pump code, shunt (0 or 1), run length in ns, and
    optionally "false" to seed the operating point with the detector's false ramp state."""
    folder = spice.work_folder()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    band, vpreset, code = int(sys.argv[1]), float(sys.argv[2]), int(sys.argv[3])
    shunt, tstop = bool(int(sys.argv[4])), float(sys.argv[5]) * 1e-9
    seed_false = sys.argv[6:7] == ["false"]
    spec = importlib.util.spec_from_file_location("ring_bench", ROOT / "benches" / "ring.py")
    ring = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(ring)
    controls = lock.control_sources(vdd, ring.band_pins(band), code, P, S, level=lock.preset_level(vpreset))
    spice.run(deck(vdd, controls, vpreset, shunt, tstop, seed_false), folder, "trace")
    waves = spice.read_raw(folder / "trace.raw")
    t = waves["time"]
    for block in BLOCKS:
        power = measure.mean_power(t, -waves[f"i(v{block})"], vdd, t[0], t[-1])
        print(f"power_{block}_mw = {power * 1e3:.6g}")
    output = measure.crossings(t, waves["v(clk_out)"], vdd / 2)
    print(f"output_edges = {output.size}")
    print(f"ramp_v = {waves['v(xpll.xpfd.ramp)'][-1]:.6g}")


if __name__ == "__main__":
    main()
