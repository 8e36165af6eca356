# ----------------------------------------------------------------------
# test_loopbreak.py    Loop breaks and the double-injection margin
# ----------------------------------------------------------------------
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import loopbreak  # noqa: E402

CASES = ROOT / "tests" / "cases"

# margins of the two test loops from an ideal break with the forward
# stage driven directly (ngspice, same sweep), in degrees
FAST_PM_DEG = 58.4985
SLOW_PM_DEG = 24.2651

NETLIST = """* cells
.subckt amp in out vdd
xm1 out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
xm2 out
+ bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
.ends amp
.subckt other in out
xm1 out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends other
"""


def test_break_moves_only_the_named_terminal():
    broken = loopbreak.apply_breaks(NETLIST, [loopbreak.parse_break("amp:xm1:1:in_brk")])
    lines = broken.splitlines()
    assert "xm1 out in_brk vss vss sky130_fd_pr__nfet_01v8 w=1 l=1" in lines
    assert "xm1 out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=1" in lines


def test_break_follows_continuation_lines():
    broken = loopbreak.apply_breaks(NETLIST, [loopbreak.parse_break("amp:xm2:1:bias_brk")])
    assert "xm2 out bias_brk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1" in broken.splitlines()


def test_break_on_a_missing_device_fails():
    with pytest.raises(loopbreak.BreakError):
        loopbreak.apply_breaks(NETLIST, [loopbreak.parse_break("amp:xm9:1:x")])


def test_break_past_the_last_terminal_fails():
    with pytest.raises(loopbreak.BreakError):
        loopbreak.apply_breaks(NETLIST, [loopbreak.parse_break("other:xm1:4:x")])


@pytest.mark.parametrize("text", ["amp:xm1:gate:x", "amp:xm1:1", "amp::1:x", ""])
def test_garbled_break_fails(text):
    with pytest.raises(loopbreak.BreakError):
        loopbreak.parse_break(text)


# A flat extraction: renumbered devices, lowercase nets, port 2 of the
# n side split into two fingers, and FBP also on a switch drain.
EXTRACTED = """* extracted
.subckt vga_flat inp inn outp fbp fbn ctr vdd vss
X0 fa inp s1 vss sky130_fd_pr__nfet_01v8 ad=2.32 as=2.32 pd=16.58 ps=16.58 w=8 l=2
X1 fa fbn s2 vss sky130_fd_pr__nfet_01v8 ad=1.16 as=1.16 pd=8.58 ps=8.58 w=4 l=2
X2 fa fbn s2 vss sky130_fd_pr__nfet_01v8 ad=1.16 as=1.16 pd=8.58 ps=8.58 w=4 l=2
X3 fb fbp s2 vss sky130_fd_pr__nfet_01v8 ad=2.32 as=2.32 pd=16.58 ps=16.58 w=8 l=2
X4 cmc ctr ct vdd sky130_fd_pr__pfet_01v8_lvt ad=1.16 as=1.16 pd=8.58 ps=8.58 w=4 l=0.5
X5 fbp sel0 outp vss sky130_fd_pr__nfet_01v8 ad=0.29 as=0.29 pd=2.58 ps=2.58 w=1 l=0.15
X6 ctr p1 vss sky130_fd_pr__res_high_po w=1 l=30
C0 fbp vss 5f
.ends
"""


def moved(text, breaks):
    before = set(text.splitlines())
    return sorted(line.split()[0] for line in
                  loopbreak.apply_breaks(text, [loopbreak.parse_break(b) for b in breaks]).splitlines()
                  if line not in before)


def test_selector_moves_only_the_gate_on_the_net():
    broken = loopbreak.apply_breaks(EXTRACTED, [loopbreak.parse_break("vga_flat:gate=fbp:fbp_brk")])
    assert "X3 fb fbp_brk s2 vss sky130_fd_pr__nfet_01v8 ad=2.32 as=2.32 pd=16.58 ps=16.58 w=8 l=2" in broken
    assert moved(EXTRACTED, ["vga_flat:gate=fbp:fbp_brk"]) == ["X3"]


def test_selector_moves_every_finger():
    assert moved(EXTRACTED, ["vga_flat:gate=fbn:fbn_brk"]) == ["X1", "X2"]


def test_selector_reads_a_pmos_and_ignores_case():
    assert moved(EXTRACTED, ["VGA_FLAT:gate=CTR:ctr_brk"]) == ["X4"]


def test_selector_on_a_drain():
    assert moved(EXTRACTED, ["vga_flat:drain=fbp:fbp_brk"]) == ["X5"]


def test_selector_matching_nothing_fails():
    with pytest.raises(loopbreak.BreakError):
        loopbreak.apply_breaks(EXTRACTED, [loopbreak.parse_break("vga_flat:gate=nothing:x")])


def test_selector_skips_devices_that_are_not_mos():
    # P1 is the second node of the resistor X6, where a gate would be
    with pytest.raises(loopbreak.BreakError):
        loopbreak.apply_breaks(EXTRACTED, [loopbreak.parse_break("vga_flat:gate=p1:x")])
    assert moved(EXTRACTED, ["vga_flat:bulk=vdd:x"]) == ["X4"]


def test_selector_in_another_subckt_fails():
    with pytest.raises(loopbreak.BreakError):
        loopbreak.apply_breaks(EXTRACTED, [loopbreak.parse_break("amp:gate=fbp:x")])


def test_selector_and_name_pick_the_same_device():
    schematic = "XM2B FB FBP S2 VSS sky130_fd_pr__nfet_01v8 w=8 l=2"
    text = f".subckt annec_vga FB FBP S2 VSS\n{schematic}\n.ends annec_vga\n"
    by_name = loopbreak.apply_breaks(text, [loopbreak.parse_break("annec_vga:xm2b:1:fbp_brk")])
    by_gate = loopbreak.apply_breaks(text, [loopbreak.parse_break("annec_vga:gate=fbp:fbp_brk")])
    assert by_name == by_gate
    assert "XM2B FB fbp_brk S2 VSS sky130_fd_pr__nfet_01v8 w=8 l=2" in by_gate


def test_name_and_selector_on_one_terminal_fail():
    with pytest.raises(loopbreak.BreakError):
        loopbreak.apply_breaks(EXTRACTED, [loopbreak.parse_break("vga_flat:x3:1:a"),
                                           loopbreak.parse_break("vga_flat:gate=fbp:b")])


@pytest.mark.parametrize("text", ["vga_flat:gate=fbp", "vga_flat:grid=fbp:x", "vga_flat:gate=:x",
                                  "vga_flat:gate=fbp=x:y", "vga_flat:gate:fbp:x", ":gate=fbp:x",
                                  "vga_flat:gate=fbp:"])
def test_garbled_selector_fails(text):
    with pytest.raises(loopbreak.BreakError):
        loopbreak.parse_break(text)


def run_margin(tmp_path, deck, breaks, netlist=CASES / "loop_cells.spice"):
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text(f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    rundir = tmp_path / "run"
    rundir.mkdir()
    header = tmp_path / "header.spice"
    header.write_text("* empty header\n")
    env = dict(os.environ, SIGNOFF_DIR=str(rundir), SIGNOFF_HEADER=str(header),
               SIGNOFF_NETLIST=str(netlist), SPICE_USERINIT_DIR=str(init))
    return subprocess.run([sys.executable, str(ROOT / "tools" / "loopbreak.py"), str(deck)] + breaks,
                          env=env, capture_output=True, text=True)


def figures(stdout):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in stdout.splitlines())}


def test_margins_of_known_loops(tmp_path):
    result = run_margin(tmp_path, CASES / "loop_margin.sp",
                        ["toy_loop:xa2:0:brk", "toy_loop_slow:xa2:0:brk"])
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["fast_pm_deg"] == pytest.approx(FAST_PM_DEG, abs=0.5)
    assert values["slow_pm_deg"] == pytest.approx(SLOW_PM_DEG, abs=0.5)


def test_margins_follow_the_loops_not_the_modes(tmp_path):
    deck = (CASES / "loop_margin.sp").read_text()
    # the slow loop becomes the differential pair and the fast one the
    # common-mode pair: phases of the n sources and the mode variables swap
    swapped = deck.replace("x1n.brk dc 0 ac 0 180", "x1n.brk dc 0 ac 0")
    swapped = swapped.replace("x2n.brk dc 0 ac 0\n", "x2n.brk dc 0 ac 0 180\n")
    swapped = swapped.replace("set dm_", "set tmp_").replace("set cm_", "set dm_").replace("set tmp_", "set cm_")
    swapped = swapped.replace('"fast_pm_deg = $dm_pm"', '"fast_pm_deg = $cm_pm"')
    swapped = swapped.replace('"slow_pm_deg = $cm_pm"', '"slow_pm_deg = $dm_pm"')
    assert swapped.count("ac 0 180") == 2
    reordered = tmp_path / "swapped.sp"
    reordered.write_text(swapped)
    result = run_margin(tmp_path, reordered, ["toy_loop:xa2:0:brk", "toy_loop_slow:xa2:0:brk"])
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["fast_pm_deg"] == pytest.approx(FAST_PM_DEG, abs=0.5)
    assert values["slow_pm_deg"] == pytest.approx(SLOW_PM_DEG, abs=0.5)


def test_unbroken_loop_prints_nothing_and_fails(tmp_path):
    result = run_margin(tmp_path, CASES / "loop_margin.sp", ["toy_loop:xa2:0:brk"])
    assert result.returncode != 0


def test_missing_netlist_fails(tmp_path):
    result = run_margin(tmp_path, CASES / "loop_margin.sp", ["toy_loop:xa2:0:brk"],
                        netlist=tmp_path / "absent.spice")
    assert result.returncode != 0


def test_transient_fallback_fails(tmp_path):
    result = run_margin(tmp_path, CASES / "loop_fallback.sp", ["toy_loop:xa2:0:brk"])
    assert result.returncode != 0
    assert "transient fallback" in result.stderr
