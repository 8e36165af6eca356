# ----------------------------------------------------------------------
# test_recording.py    Recording operating point from the reset state
# ----------------------------------------------------------------------
import re
import subprocess

import pytest

from ngspice_deck import run_ngspice
from test_loopbreak import CASES

DECK = CASES / "recording.sp"
BENCH_LINE = "xh vdd vmosr outp outn toy_bench_divider"


def run_deck(tmp_path, bench):
    text = DECK.read_text()
    assert BENCH_LINE in text
    return run_ngspice(tmp_path, "recording.sp", text.replace(BENCH_LINE, f"xh vdd vmosr outp outn {bench}"))


def test_paths_that_agree_pass(tmp_path):
    log, values = run_deck(tmp_path, "toy_bench_divider")
    assert values["opfailed"] == 0
    assert values["op_agree_mv"] < 0.01
    assert "recording:" not in log
    # the deck goes on in the recording state, at the op path's solution
    assert values["kept_vmosr"] == pytest.approx(1.1)
    assert values["kept_outp"] == pytest.approx(1.2005, abs=1e-3)


def test_paths_in_two_states_fail_with_their_difference(tmp_path):
    log, values = run_deck(tmp_path, "toy_bench_latch")
    assert values["opfailed"] == 1
    # the op path keeps the reset side of the latch, the check path the
    # metastable point at 0.9 V
    assert values["op_agree_mv"] > 100
    assert "recording: the two paths differ" in log


def test_no_solution_in_the_recording_state_fails(tmp_path):
    _, values = run_deck(tmp_path, "toy_bench_stuck")
    assert values["opfailed"] == 1
    assert values["op_agree_mv"] > 1


def test_no_solution_in_the_reset_state_fails(tmp_path):
    log, values = run_deck(tmp_path, "toy_bench_unsolved")
    assert values["opfailed"] == 1
    assert "op_agree_mv" not in values
    assert "recording: the reset state did not converge" in log


def test_missing_nodesets_fail(tmp_path):
    cases = tmp_path / "tests" / "cases"
    cases.mkdir(parents=True)
    (cases / "recording_cells.spice").write_text((CASES / "recording_cells.spice").read_text())
    (tmp_path / ".spiceinit").write_text(f"setcs sourcepath = ( $sourcepath '{tmp_path}' )\n")
    deck = tmp_path / "recording.sp"
    deck.write_text(DECK.read_text())
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                            env={"SPICE_USERINIT_DIR": str(tmp_path), "PATH": "/usr/local/bin:/usr/bin:/bin"})
    assert result.returncode != 0 or not re.search(r"(?m)^\s*opfailed = 0", result.stdout)
