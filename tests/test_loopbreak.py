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
