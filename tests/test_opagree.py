# ----------------------------------------------------------------------
# test_opagree.py    Second operating point and its agreement check
# ----------------------------------------------------------------------
import re
import subprocess

import pytest

from ngspice_deck import run_ngspice
from test_loopbreak import CASES

DECK = CASES / "opagree.sp"
BENCH_LINE = "xh vdd outp outn toy_bench_divider"


def run_deck(tmp_path, bench):
    text = DECK.read_text()
    assert BENCH_LINE in text
    return run_ngspice(tmp_path, "opagree.sp", text.replace(BENCH_LINE, f"xh vdd outp outn {bench}"))


def test_solves_that_agree_pass(tmp_path):
    log, values = run_deck(tmp_path, "toy_bench_divider")
    assert values["opfailed"] == 0
    assert values["op_agree_mv"] < 0.01
    assert "opagree:" not in log
    # the second solve took source stepping, and the third op the deck's own path
    assert log.count("Starting source stepping") == 1
    assert values["kept_outp"] == pytest.approx(values["again_outp"], abs=1e-6)


@pytest.mark.parametrize("bench, worst_mv", [
    ("toy_bench_float cp=1p cn=3p gain=1", 900),
    ("toy_bench_float cp=3p cn=1p gain=1", 900),
    ("toy_bench_float cp=1p cn=3p gain=4", 1800),
    ("toy_bench_float cp=3p cn=1p gain=4", 1800),
])
def test_floating_outputs_fail_with_the_worst_difference(tmp_path, bench, worst_mv):
    log, values = run_deck(tmp_path, bench)
    assert values["opfailed"] == 1
    assert values["op_agree_mv"] == pytest.approx(worst_mv, rel=1e-3)
    assert "opagree: source stepping moves the outputs" in log


def test_later_reads_see_the_first_solve(tmp_path):
    _, values = run_deck(tmp_path, "toy_bench_float cp=1p cn=1p gain=1")
    assert values["kept_outp"] == pytest.approx(0.9, abs=1e-3)


def test_second_solve_that_does_not_converge_fails(tmp_path):
    log, values = run_deck(tmp_path, "toy_bench_stuck")
    assert values["opfailed"] == 1
    assert "op_agree_mv" not in values
    assert "opagree: the second operating point" in log
    # the deck's own settings are back, so its next op converges again
    assert log.count("could not be simulated") == 1
    assert values["again_outp"] == pytest.approx(0, abs=1e-6)


def test_missing_check_fails(tmp_path):
    cases = tmp_path / "tests" / "cases"
    cases.mkdir(parents=True)
    (cases / "opagree_cells.spice").write_text((CASES / "opagree_cells.spice").read_text())
    (tmp_path / ".spiceinit").write_text(f"setcs sourcepath = ( $sourcepath '{tmp_path}' )\n")
    deck = tmp_path / "opagree.sp"
    deck.write_text(DECK.read_text())
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                            env={"SPICE_USERINIT_DIR": str(tmp_path), "PATH": "/usr/local/bin:/usr/bin:/bin"})
    assert result.returncode != 0 or not re.search(r"(?m)^\s*opfailed = 0", result.stdout)
