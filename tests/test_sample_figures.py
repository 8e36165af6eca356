# ----------------------------------------------------------------------
# test_sample_figures.py    Count of sample runs that printed no figure
# ----------------------------------------------------------------------
import subprocess
import sys

from test_loopbreak import ROOT

SCRIPT = ROOT / "tools" / "sample_figures.py"
ROWS = ROOT / "tests" / "cases" / "sample_rows.toml"


def write_run(spec, name, log):
    folder = spec / "passband" / name
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(log)


def run(spec):
    return subprocess.run([sys.executable, str(SCRIPT), str(ROWS), str(spec)],
                          capture_output=True, text=True, cwd=ROOT)


def test_counts_runs_without_every_figure(tmp_path):
    write_run(tmp_path, "tt_gain_5_sample_1", "op_agree_mv = 0.01\nlow_hz = 0.1\n")
    write_run(tmp_path, "tt_gain_5_sample_2", "op_agree_mv = 0.01\nrecording: the reset state did not converge\n")
    write_run(tmp_path, "tt_gain_5_sample_3", "op_agree_mv = nan\nlow_hz = 0.2\n")
    write_run(tmp_path, "tt_gain_5", "low_hz = 0.1\n")
    result = run(tmp_path)
    assert result.returncode == 0
    assert "passband: 2 of 3 sample runs printed no figure" in result.stdout
    assert "tt_gain_5_sample_2" in result.stdout and "tt_gain_5_sample_3" in result.stdout
    assert "thd" not in result.stdout


def test_missing_bench_folder_fails(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 1
    assert "passband has no sample runs" in result.stdout
